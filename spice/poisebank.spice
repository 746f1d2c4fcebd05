* poisebank: the core under its sequencer
.include poisebank_core.spice
.include ../build/seq/poisebank_seq.spice

.subckt poisebank clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vdd vss
xseq clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ act wr ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 vdd vss poisebank_seq
xcore act wr ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdda vss poisebank_core

* wires from the sequencer to the core, 0.2 fF/um: act and wr about 40 um to the control
* blocks, ra about 30 um to the predecoders, wd about 60 um down to the write drivers
XCwire_act act vss cparasitic c=8f
XCwire_wr wr vss cparasitic c=8f
XCwire_ra0 ra0 vss cparasitic c=6f
XCwire_ra1 ra1 vss cparasitic c=6f
XCwire_ra2 ra2 vss cparasitic c=6f
XCwire_ra3 ra3 vss cparasitic c=6f
XCwire_wd0 wd0 vss cparasitic c=12f
XCwire_wd1 wd1 vss cparasitic c=12f
XCwire_wd2 wd2 vss cparasitic c=12f
XCwire_wd3 wd3 vss cparasitic c=12f
XCwire_wd4 wd4 vss cparasitic c=12f
XCwire_wd5 wd5 vss cparasitic c=12f
XCwire_wd6 wd6 vss cparasitic c=12f
XCwire_wd7 wd7 vss cparasitic c=12f
XCwire_wd8 wd8 vss cparasitic c=12f
XCwire_wd9 wd9 vss cparasitic c=12f
XCwire_wd10 wd10 vss cparasitic c=12f
XCwire_wd11 wd11 vss cparasitic c=12f
XCwire_wd12 wd12 vss cparasitic c=12f
XCwire_wd13 wd13 vss cparasitic c=12f
XCwire_wd14 wd14 vss cparasitic c=12f
XCwire_wd15 wd15 vss cparasitic c=12f
.ends poisebank
