#!/bin/sh
# writes every duty_*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
set -eu
out=${1:-$(dirname "$0")/../../build/cases}
mkdir -p "$out" && cd "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# tap 0 at 200 MHz, tap 8 from a given first edge, the spine at a given period with 100 ps
# edges, high for 0.8 ns at half supply
write_case() {
    name=$1 period=$2 tap8=$3
    cat > "$work/$name.cir" <<DECK
toucan duty case $name, written by tests/cases/duty_cases.sh
vdd vdd 0 1.8
vtap0 tap0 0 pulse(0 1.8 1n 100p 100p 2.4n 5n)
vtap8 tap8 0 pulse(0 1.8 $tap8 100p 100p 2.4n 5n)
vspine spine 0 pulse(0 1.8 1.3n 100p 100p 0.7n $period)
.options method=trap interp
.control
set num_threads=1
set filetype=binary
tran 10p 120n
write $name.ngraw v(spine) v(tap0) v(tap8) v(vdd)
.endc
.end
DECK
    (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    cp "$work/$name.ngraw" .
}

# doubled, 0.8 ns high in 2.5 ns is 32%, line at one period
write_case duty_doubled 2.5n 6n

# spine at the reference rate, not doubled
write_case duty_undoubled 5n 6n

# line 0.15 ns (3% of a period) short of one period
write_case duty_line_short 2.5n 5.85n

# line at two periods, a harmonic: tap 8 in step with tap 0 but its first edge 10 ns late
write_case duty_line_harmonic 2.5n 11n

# spine whose high time moves by a given step every doubled period, 2 ps for a duty moving by
# 0.16 points a reference cycle, with the line at one period
write_drifting_case() {
    name=$1 step=$2
    points=$(awk -v step="$step" 'BEGIN {
        printf "0 0"
        for (k = 0; k < 47; k++) {
            rise = 1.3e-9 + k * 2.5e-9
            fall = rise + 0.1e-9 + 0.7e-9 + k * step
            printf " %.6e 0 %.6e 1.8 %.6e 1.8 %.6e 0", rise, rise + 1e-10, fall, fall + 1e-10
        }
    }')
    cat > "$work/$name.cir" <<DECK
toucan duty case $name, written by tests/cases/duty_cases.sh
vdd vdd 0 1.8
vtap0 tap0 0 pulse(0 1.8 1n 100p 100p 2.4n 5n)
vtap8 tap8 0 pulse(0 1.8 6n 100p 100p 2.4n 5n)
vspine spine 0 pwl($points)
.options method=trap interp
.control
set num_threads=1
set filetype=binary
tran 10p 120n
write $name.ngraw v(spine) v(tap0) v(tap8) v(vdd)
.endc
.end
DECK
    (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    cp "$work/$name.ngraw" .
}

# duty loop still settling, from below and from above
write_drifting_case duty_drift_up 2e-12
write_drifting_case duty_drift_down -2e-12

# garbled copy: cut short in its data
head -c 20000 duty_doubled.ngraw > duty_truncated.ngraw
