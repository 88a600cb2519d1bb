#!/bin/sh
# ------------------------------------------------------------------------------
# logic_power.sh    Typical-corner power of the synthesised loop logic
# ------------------------------------------------------------------------------

# Arguments are the plusargs of benches/logic_power_tb.sv (preset codes, zero,
# period, gain, fine gain). Prints logic_mw and the lock window it came from.

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
build="${LOGIC_POWER_BUILD:-$root/build/logic_power}"
stdcell="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell"
lib="$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# CKR in lock is REF retimed, 125 MHz
period=8.0
period_ps=8000
vdd=1.2

mkdir -p "$build"
for file in "$lib" "$stdcell/verilog/sg13g2_stdcell.v" "$stdcell/verilog/sg13g2_udp.v"; do
    [ -f "$file" ] || { echo "missing $file" >&2; exit 2; }
done
[ $# -gt 0 ] || { echo "usage: logic_power.sh +coarse=N +fine=N ... (see logic_power_tb.sv)" >&2; exit 2; }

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
# Activity: the mapped netlist in lock, zero-delay gates
# ------------------------------------------------------------------------------

# The netlist is simulated rather than the RTL, so every net of the VCD
# carries the name that OpenSTA looks for.
rm -f "$build/logic_power.vcd"
iverilog -g2012 -s logic_power_tb -o "$build/logic_power_tb.vvp" \
    "$root/benches/logic_power_tb.sv" "$root/benches/dco_behavioural.sv" "$build/osarq_logic.v" \
    "$stdcell/verilog/sg13g2_stdcell.v" "$stdcell/verilog/sg13g2_udp.v" > "$build/iverilog.log" 2>&1
(cd "$build" && vvp -n logic_power_tb.vvp +f_preset_hz=4e9 +fbr_first_ps=120000 +clock_to_q_ps=40 "$@") \
    > "$build/activity.log" 2>&1
[ -f "$build/logic_power.vcd" ] && grep -q '^window_cycles = ' "$build/activity.log" || {
    echo "activity run failed, see $build/activity.log" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

cat > "$build/power.tcl" <<TCL
read_liberty $lib
read_verilog $build/osarq_logic.v
link_design osarq_logic
create_clock -name ckr -period $period [get_ports ckr]
set_load 0.005 [all_outputs]
read_vcd -scope logic_power_tb/u_logic $build/logic_power.vcd
report_activity_annotation
report_power -digits 6
report_net -digits 5 ckr
set power [sta::design_power [sta::cmd_scene]]
puts [format "logic_cells = %d" [llength [get_cells *]]]
puts [format "logic_flops = %d" [llength [all_registers]]]
puts [format "logic_cell_mw = %.6f" [expr {[lindex \$power 3] * 1e3}]]
TCL

sta -no_splash -exit "$build/power.tcl" > "$build/power.log" 2>&1 || true
cell_mw=$(sed -n 's/^logic_cell_mw = \([0-9.]*\)$/\1/p' "$build/power.log")
clock_pf=$(sed -n 's/^ *Pin capacitance: [0-9.]*-\([0-9.]*\)$/\1/p' "$build/power.log" | head -n 1)
[ -n "$cell_mw" ] && [ -n "$clock_pf" ] || {
    echo "power run failed, see $build/power.log" >&2
    exit 1
}

# The CKR net has no driver cell and no tree before placement, so OpenSTA
# leaves its own charging out. It is added as C V^2 f of the clock pins.
clock_mw=$(awk -v c="$clock_pf" -v v="$vdd" -v t="$period" 'BEGIN { printf "%.6f", c * v * v / t }')

grep -E '^[a-z_]+ = ' "$build/activity.log"
grep -E '^(unannotated|vcd) +[0-9]+$' "$build/power.log" | sed 's/^\([a-z]*\) *\([0-9]*\)$/logic_pins_\1 = \2/'
grep -E '^logic_[a-z_]+ = ' "$build/power.log"
echo "logic_clock_pins_pf = $clock_pf"
echo "logic_clock_net_mw = $clock_mw"
awk -v a="$cell_mw" -v b="$clock_mw" 'BEGIN { printf "logic_mw = %.6f\n", a + b }'
