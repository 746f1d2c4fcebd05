# Sequencer

poisebank_seq registers CE, WE, A and D at the rising edge of CLK. An enabled cycle raises act from that edge to the next falling edge. A posedge toggle flop and a negedge copy of it are XORed to make act, so that act is glitch-free and no clock gating reaches a wordline. The address and write registers load only on enabled cycles, so the decoder stays still on idle cycles. The data register loads at every edge, because wen alone decides whether it is written.

RST_N clears the two act flops asynchronously through a two-flop release synchroniser, and act is also gated by the synchroniser's output so that the two flops clearing at slightly different times cannot pulse it. The address, write and data registers clear synchronously while reset is held, with the clock running, so the address never changes under a raised wordline and a reset in the middle of an access writes no other row.

After RST_N rises, the first access accepted is the one sampled on the third rising edge of CLK.

The netlist for the transistor benches is built from the project root with `bash synth/poisebank_seq.sh`. It synthesises the module with Yosys onto the kit's sg13g2_stdcell cells at the typical corner and writes build/seq/poisebank_seq.spice, a subcircuit of the kit's cells with flat port names and VDD and VSS last.
