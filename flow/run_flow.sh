#!/usr/bin/env bash
# Wake sequencer flow
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$here")
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}" "${PDK_ROOT:?PDK_ROOT must hold ihp-sg13g2}"
# two cores at most, since signoff counts the bench as one job
cores=${NUM_CORES:-$(( $(nproc) < 2 ? $(nproc) : 2 ))}
export TMPDIR=/tmp   # Yosys's abc hangs with a long TMPDIR
results=$work/results/ihp-sg13g2/wake_sequencer/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

echo "run_flow.sh: fresh run in $work on $cores cores"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/sta" "$work/filled" "$work/drc" "$work/density"

# 1. The stock flow to the end of 'finish' (6_final.odb, .spef, .v and .gds)
make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log"; echo "run_flow.sh: the flow failed, see $work/flow.log"; exit 1; }
echo "run_flow.sh: stopping before 'make lvs': as installed it runs no LVS on ihp-sg13g2 (no KLAYOUT_LVS_FILE; it only writes 'LVS not supported on this platform')"

# 2. STA with one Liberty loaded at a time, parasitics extracted afresh
for corner in slow fast; do
  lib=$kit_lib/sg13g2_stdcell_$([ $corner = slow ] && echo slow_1p08V_125C || echo fast_1p32V_m40C).lib
  STA_CORNER=$corner STA_LIB=$lib STA_ODB=$results/6_final.odb STA_SDC=$here/wake_sequencer.sdc \
    STA_RCX_RULES=$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules STA_OUT=$work/sta \
    openroad -exit -no_splash -threads "$cores" "$here/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log"; echo "run_flow.sh: STA at $corner failed"; exit 1; }
done
echo "run_flow.sh: STA written to $work/sta/slow.rpt and $work/sta/fast.rpt"

# 3. The kit's own fill on a copy of the final GDS (filler.py: Activ and GatPoly, Metal1 to
#    Metal5, TopMetal1 and TopMetal2), over the platform's metal fill. The kit's fill macros fill
#    only inside an EdgeSeal ring, which a block has not, so flow/seal_frame.py draws a frame
#    round the die for the fill alone and takes it off after.
filled=$work/filled
mkdir -p "$filled"
klayout -zz -r "$here/seal_frame.py" -rd infile="$results/6_final.gds" -rd outfile="$filled/framed.gds" \
  -rd mode=add > "$work/fill.log" 2>&1 \
  && PDK=ihp-sg13g2 KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" klayout -n sg13g2 -zz \
    -r "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py" -rd output_file="$filled/framed_filled.gds" \
    "$filled/framed.gds" >> "$work/fill.log" 2>&1 \
  && klayout -zz -r "$here/seal_frame.py" -rd infile="$filled/framed_filled.gds" -rd outfile="$filled/6_final.gds" \
    -rd mode=remove >> "$work/fill.log" 2>&1 \
  || { tail -n 20 "$work/fill.log"; echo "run_flow.sh: the kit's fill failed, see $work/fill.log"; exit 1; }
grep "seal_frame:" "$work/fill.log"
echo "run_flow.sh: the kit's fill written to $filled/6_final.gds"

# 4. The kit's KLayout DRC (main and extra rules) on the filled GDS, and its density rules in a run
#    of their own, counted apart. run_drc.py exits 1 on markers, which benches/flow.py counts.
drc_rc=0
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$filled/6_final.gds" \
  --topcell=wake_sequencer --run_dir="$work/drc" --mp="$cores" --no_density > "$work/drc.log" 2>&1 || drc_rc=$?
echo "run_flow.sh: KLayout DRC exit status $drc_rc, markers in $work/drc/6_final_wake_sequencer_full.lyrdb"
density_rc=0
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$filled/6_final.gds" \
  --topcell=wake_sequencer --run_dir="$work/density" --density_only --density_thr="$cores" \
  > "$work/density.log" 2>&1 || density_rc=$?
echo "run_flow.sh: KLayout density exit status $density_rc, markers in $work/density/6_final_wake_sequencer_density.lyrdb"
