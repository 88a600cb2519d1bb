#!/bin/sh
# ------------------------------------------------------------------------------
# logic_sta.sh    Quick slow-corner timing estimate of the loop logic
# ------------------------------------------------------------------------------

# Maps the logic to the slow library without placement, resizes it, and prints
# the worst setup slack of the TDC word path and of register-to-register paths.
# The OpenROAD flow remains the reference.

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build="$root/build/logic_sta"
stdcell="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell"
lib="$stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"

# TDC word valid 3 ns after CKR (done 1 to 3 ns after REF, CKR 0.2 ns after REF)
word_delay=3.0

# Before lock one CKR period in about sixteen is a CK270 period short (7.5 ns
# at 3.99 GHz), so CKR is timed at 7.4 ns with jitter, and 5 % late derate.
period=7.4
period_ps=7400

mkdir -p "$build"
[ -f "$lib" ] || { echo "missing library $lib" >&2; exit 2; }

# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

yosys -q -l "$build/yosys.log" -p "
    read_slang $root/rtl/*.sv --top osarq_logic
    synth -top osarq_logic -flatten
    dfflibmap -liberty $lib
    abc -liberty $lib -D $period_ps
    opt_clean
    hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    write_verilog -noattr $build/osarq_logic.v"

# ------------------------------------------------------------------------------
# Resizing and timing
# ------------------------------------------------------------------------------

cat > "$build/sta.tcl" <<EOF
read_lef $stdcell/lef/sg13g2_tech.lef
read_lef $stdcell/lef/sg13g2_stdcell.lef
read_liberty $lib
read_verilog $build/osarq_logic.v
link_design osarq_logic
create_clock -name ckr -period $period [get_ports ckr]
set_input_delay 0.5 -clock ckr [delete_from_list [all_inputs] [get_ports {ckr tdc_word* tdc_sign}]]
set_input_delay $word_delay -clock ckr [get_ports {tdc_word* tdc_sign}]
set_output_delay 0.5 -clock ckr [all_outputs]
set_wire_rc -resistance 0.0001 -capacitance 0.0001
set_timing_derate -late 1.05
repair_design
repair_timing -setup
set word [get_property [lindex [find_timing_paths -from [get_ports tdc_word*] -path_delay max] 0] slack]
set core [get_property [lindex [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max] 0] slack]
puts [format "word_path_slack_ns = %.2f" \$word]
puts [format "register_slack_ns = %.2f" \$core]
EOF

openroad -no_splash -exit "$build/sta.tcl" > "$build/sta.log" 2>&1
grep -E '^(word_path|register)_slack_ns = ' "$build/sta.log" || {
    echo "timing run failed, see $build/sta.log" >&2
    exit 1
}
