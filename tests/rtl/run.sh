#!/bin/sh
# cal_sar's testbench and reset test in Icarus
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/rtl}
mkdir -p "$out"
cd "$root"

compile() {
    if ! iverilog -g2012 -Wall -o "$out/$1.vvp" rtl/cal_sar.sv "tests/rtl/$1.sv" > "$out/$1_compile.log" 2>&1; then
        cat "$out/$1_compile.log" >&2
        echo "$1 does not compile" >&2
        exit 1
    fi
}

# figure NAME LOG: the one value printed as 'NAME = N'
figure() {
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    if [ "$(printf '%s\n' "$value" | grep -c .)" -ne 1 ]; then
        echo "no single '$1 = N' line in $2" >&2
        exit 1
    fi
    printf '%s' "$value"
}

compile cal_sar_tb
compile cal_sar_reset_tb

# The bench ends with $finish after every case, and with $fatal when it times out or can't
# read its cases.
if ! vvp -n "$out/cal_sar_tb.vvp" +cases=tests/cases/cal_sar_cases.txt > "$out/cal_sar_tb.log" 2>&1; then
    tail -n 20 "$out/cal_sar_tb.log" >&2
    echo "the testbench did not finish" >&2
    exit 1
fi
failures=$(figure failures "$out/cal_sar_tb.log")

# The reset test stops with $fatal on an unknown output, after it has printed the count.
vvp -n "$out/cal_sar_reset_tb.vvp" > "$out/cal_sar_reset_tb.log" 2>&1
status=$?
unknowns=$(figure reset_unknowns "$out/cal_sar_reset_tb.log")
if { [ $status -ne 0 ] && [ "$unknowns" -eq 0 ]; } || { [ $status -eq 0 ] && [ "$unknowns" -ne 0 ]; }; then
    tail -n 20 "$out/cal_sar_reset_tb.log" >&2
    echo "the reset test ended with status $status and $unknowns unknown outputs" >&2
    exit 1
fi

grep -h -e "needed" -e "miss in" -e "unknown output bits" "$out/cal_sar_tb.log" "$out/cal_sar_reset_tb.log"
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
