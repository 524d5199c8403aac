#!/usr/bin/env bash
# =============================================================================
# run_sequencer_tb.sh    Sequencer testbench in Icarus
# =============================================================================
# Runs the default sequencer, the long-dwell one of the step bench and one
# whose entries go stale within the run. Each run ends with "N passed, N
# failed". Exit status is non-zero on any failure.

set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/sim

status=0
for variant in default step stale; do
    case $variant in
        default) override=() ;;
        step)    override=(-Psequencer_tb.LOCK_CYCLES=200) ;;
        stale)   override=(-Psequencer_tb.MAX_AGE_CYCLES=200) ;;
    esac
    image=build/sim/sequencer_tb_$variant.vvp
    iverilog -g2012 -Wall -Wno-timescale "${override[@]}" -o "$image" rtl/sequencer.sv tests/sequencer_tb.sv

    echo "sequencer testbench, $variant"
    log=$(vvp -n "$image")
    echo "$log"

    # A crash or a missing summary counts as a failure
    summary=$(tail -n 1 <<<"$log")
    if [[ ! $summary =~ ^[0-9]+\ passed,\ 0\ failed$ ]]; then
        status=1
    fi
done
exit $status
