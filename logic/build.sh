#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# build.sh    Verilated sequencer libraries for d_cosim
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
output=$root/build/logic

# ---------------------------------------------------------------------------
# Verilate, check and install one build
# ---------------------------------------------------------------------------

build() {
    local channels=$1
    local library=$output/$2
    local work=$output/vlnggen_ch$channels

    # vlnggen refuses to run where an earlier run left its headers, so every
    # build starts from an empty folder.
    rm -rf "$work" "$library"
    mkdir -p "$work"

    # vlnggen passes every argument after -- to Verilator.
    (cd "$work" && ngspice vlnggen -- \
        --top-module sca_seq_cosim \
        -GCHANNELS="$channels" \
        -Wall \
        --x-initial-edge \
        "$root/logic/sca_seq_cosim.sv" \
        "$root/logic/sca_seq.sv" \
        < /dev/null > vlnggen.log 2>&1 || true)

    # vlnggen exits with status 0 even when Verilator fails, and it names the
    # library after the first .v file, which a .sv source is not.
    local built
    built=$(find "$work" -maxdepth 1 -name '*.so')
    if [ -z "$built" ] || [ "$(echo "$built" | wc -l)" -ne 1 ]; then
        cat "$work/vlnggen.log" >&2
        echo "build.sh: vlnggen produced no library for CHANNELS = $channels" >&2
        exit 1
    fi

    # d_cosim binds the ports by their order in the generated table.
    local ports expected
    ports=$(grep -h -o 'VL_DATA([0-9]*,[a-z_]*,[0-9]*,[0-9]*)' \
            "$work/_obj_dir/inputs.h" "$work/_obj_dir/outputs.h" \
            | sed 's/VL_DATA([0-9]*,//; s/)$//' | tr '\n' ' ')
    expected="din,5,0 dout_sel,31,0 dout_ctl,19,0 "
    if [ "$ports" != "$expected" ]; then
        echo "build.sh: port order is '$ports', expected '$expected'" >&2
        exit 1
    fi

    # Verilator rejects a parameter the top does not have, so it is enough to
    # see that the value reached the compile command.
    if ! grep -q -- "-GCHANNELS=$channels " "$work/_obj_dir/Vlng__verFiles.dat"; then
        echo "build.sh: CHANNELS = $channels did not reach Verilator" >&2
        exit 1
    fi

    mv "$built" "$library"
    echo "build.sh: $library"
}

# ---------------------------------------------------------------------------
# Recorder and one-channel builds
# ---------------------------------------------------------------------------

rm -rf "$output/vlnggen"
build 4 sca_seq_cosim.so
build 1 sca_seq_cosim_ch1.so
