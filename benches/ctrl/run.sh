#!/bin/sh
# usage: sh benches/ctrl/run.sh logic|reset [folder]
# the folder is used only when SIGNOFF_DIR is unset

root=$(cd "$(dirname "$0")/../.." && pwd) || exit 1
bench=${1:-}

case $bench in
    logic) top=babad_ctrl_tb; figure=failures ;;
    reset) top=reset_tb; figure=unknown_outputs ;;
    *) echo "run.sh: bench must be logic or reset, not '$bench'" >&2; exit 2 ;;
esac

folder=${SIGNOFF_DIR:-${2:-}}
if [ -z "$folder" ]; then
    echo "run.sh: SIGNOFF_DIR is unset and no folder was given" >&2
    exit 2
fi
mkdir -p "$folder" || exit 1

for tool in iverilog vvp; do
    if ! command -v $tool >/dev/null 2>&1; then
        echo "run.sh: $tool not found" >&2
        exit 1
    fi
done

# compile
if ! iverilog -g2012 -Wall -o "$folder/$bench.vvp" -s $top \
        "$root/rtl/babad_ctrl.sv" "$root/benches/ctrl/${top}.sv" >"$folder/$bench.compile.log" 2>&1; then
    cat "$folder/$bench.compile.log" >&2
    echo "run.sh: iverilog failed" >&2
    exit 1
fi

# simulate
if ! vvp -n "$folder/$bench.vvp" >"$folder/$bench.log" 2>&1; then
    tail -n 20 "$folder/$bench.log" >&2
    echo "run.sh: vvp failed" >&2
    exit 1
fi

# figure
# failure lines go to stderr, and exactly one well-formed figure line to stdout
grep -v "^$figure = " "$folder/$bench.log" | grep -v '\$finish called' >&2
found=$(grep -c "^$figure" "$folder/$bench.log")
line=$(grep -E "^$figure = [0-9]+\$" "$folder/$bench.log")
if [ "$found" -ne 1 ] || [ -z "$line" ]; then
    echo "run.sh: expected one line '$figure = N' in $folder/$bench.log, found $found" >&2
    exit 1
fi
echo "$line"
