#!/usr/bin/env bash
# Synthesis of poisebank_seq onto sg13g2_stdcell, written out as a SPICE netlist of the kit's cells
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell
lib=$kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
cells=$kit/spice/sg13g2_stdcell.spice
out=$root/build/seq
mkdir -p "$out"

dont_use="sg13g2_antennanp sg13g2_decap_4 sg13g2_decap_8 sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4
          sg13g2_fill_8 sg13g2_lgcp_1 sg13g2_sdfbbp_1 sg13g2_sighold sg13g2_slgcp_1"
exclude=""
for cell in $dont_use; do exclude="$exclude -dont_use $cell"; done

# Cell stubs in the pin order of the kit's SPICE subcircuits, without the supplies. write_spice
# follows a stub's port order, and the supplies are appended after it.
awk '
    toupper($1) == ".SUBCKT" {
        if ($NF != "VSS" || $(NF - 1) != "VDD") { print "cell " $2 " does not end in VDD VSS" > "/dev/stderr"; exit 1 }
        ports = ""; decl = ""
        for (i = 3; i <= NF - 2; i++) {
            ports = ports (i > 3 ? ", " : "") $i
            dir = ($i ~ /^(X|Y|Z|Q|Q_N|GCLK|L_HI|L_LO)$/) ? "output" : "input"
            decl = decl "  " dir " " $i ";\n"
        }
        printf "(* blackbox *)\nmodule %s(%s);\n%sendmodule\n\n", $2, ports, decl
    }
' "$cells" > "$out/cell_stubs.v"

yosys -q -l "$out/yosys.log" -p "
    read_verilog -lib $out/cell_stubs.v
    read_slang $root/rtl/poisebank_seq.sv
    synth -top poisebank_seq -flatten
    dfflibmap -liberty $lib $exclude
    abc -liberty $lib $exclude
    opt_clean -purge
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean -purge
    check -assert -noinit
    tee -o $out/stat.txt stat -liberty $lib
    write_verilog -noattr $out/poisebank_seq.v
    write_spice -neg VSS -pos VDD -top poisebank_seq $out/yosys.spice
"

# A jumper or any element other than a cell would be dropped below
if grep -Ev '^(X|\*|$)' "$out/yosys.spice"; then
    echo "write_spice wrote elements other than cells" >&2
    exit 1
fi

# Flat port names, the supplies appended to every cell and the subcircuit wrapper
awk -v ports="clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 act wr ra0 ra1 ra2 ra3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15" '
    BEGIN { print "* poisebank_seq on sg13g2_stdcell, written by synth/poisebank_seq.sh"; print ".subckt poisebank_seq " ports " VDD VSS" }
    /^X/ {
        line = ""
        for (i = 2; i < NF; i++) { net = $i; gsub(/\./, "", net); line = line " " net }
        print $1 line " VDD VSS " $NF
        count++
    }
    END { print ".ends"; if (count == 0) exit 1 }
' "$out/yosys.spice" > "$out/poisebank_seq.spice"

# every port of the wrapper must be used, and every cell must be one of the kit
for port in clk rst_n ce we a0 a3 d0 d15 act wr ra0 ra3 wd0 wd15; do
    grep -q "^X.* $port " "$out/poisebank_seq.spice" || { echo "port $port is not connected" >&2; exit 1; }
done
awk '/^X/ { print $NF }' "$out/poisebank_seq.spice" | sort -u | while read -r cell; do
    grep -qi "^\.subckt $cell " "$cells" || { echo "cell $cell is not in the kit" >&2; exit 1; }
done

awk '
    NR == FNR { if (toupper($1) == ".SUBCKT") cell = $2; else if ($1 ~ /^X/) devices[cell]++; next }
    /^X/ { cells++; transistors += devices[$NF] }
    END { printf "wrote build/seq/poisebank_seq.spice: %d cells, %d transistors\n", cells, transistors }
' "$cells" "$out/poisebank_seq.spice"
