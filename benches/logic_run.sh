#!/bin/sh
set -eu

dir=${1:-${SIGNOFF_DIR:-}}
if [ -z "$dir" ]; then
    echo "logic_run: no output folder: give DIR or set SIGNOFF_DIR" >&2
    exit 2
fi
mkdir -p "$dir"

# COMPILE
iverilog -g2012 -s logic_tb -o "$dir/logic_tb.vvp" benches/logic_tb.sv model/coira_pa.sv rtl/*.sv 2> "$dir/logic_tb.compile.log" || {
    cat "$dir/logic_tb.compile.log" >&2
    echo "logic_run: logic_tb does not compile" >&2
    exit 1
}
iverilog -g2012 -s logic_reset_tb -o "$dir/logic_reset_tb.vvp" benches/logic_reset_tb.sv rtl/*.sv 2> "$dir/logic_reset_tb.compile.log" || {
    cat "$dir/logic_reset_tb.compile.log" >&2
    echo "logic_run: logic_reset_tb does not compile" >&2
    exit 1
}

# RUN AND READ
# Every line of a log must be one that its bench prints, the figure must
# appear exactly once, and the run must end at $finish.
finish='^[^ ]*: \$finish called at [0-9]+ \([0-9]+[a-z]*s\)$'

read_log() {
    bench=$1
    figure=$2
    known=$3
    log="$dir/$bench.log"
    if ! vvp -n "$dir/$bench.vvp" > "$log" 2>&1; then
        cat "$log" >&2
        echo "logic_run: $bench stopped with an error" >&2
        exit 1
    fi
    grep '^FAIL \|^case ' "$log" >&2 || true
    unknown=$(grep -Evc "$known|^$figure = [0-9]+\$|$finish" "$log" || true)
    if [ "$unknown" -ne 0 ]; then
        grep -Ev "$known|^$figure = [0-9]+\$|$finish" "$log" >&2
        echo "logic_run: $bench printed $unknown line(s) that are not its own" >&2
        exit 1
    fi
    if [ "$(grep -Ec "^$figure = [0-9]+\$" "$log")" -ne 1 ]; then
        echo "logic_run: $bench did not print $figure exactly once" >&2
        exit 1
    fi
    if ! tail -n 1 "$log" | grep -Eq "$finish"; then
        echo "logic_run: $bench did not end at \$finish" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+\$" "$log"
}

read_log logic_tb failures '^check [A-Z_]+: [0-9]+ run, [0-9]+ failed$|^FAIL [A-Z_]+[ :]'
read_log logic_reset_tb reset_unknowns '^case [0-9]+: [0-9]+ output bits unknown after reset$'
