#!/bin/sh
# writes every line_*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
set -eu
cases=$(cd "$(dirname "$0")" && pwd)
out=${1:-$(dirname "$0")/../../build/cases}
mkdir -p "$out" && cd "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

. "$cases/calc.sh"

# tap 0 runs 14 cycles of a period given in ns from 2 ns with 100 ps edges,
# and tap 8 follows by a known delay for a given number of pulses; searched
# is 0 where the bench's period search lost a pulse
write_case() {
    name=$1 period=$2 delay=$3 count=$4 searched=${5:-1}
    stop=$(calc "2 + 14 * $period")n
    cat > "$work/$name.cir" <<DECK
toucan line case $name, written by tests/cases/line_cases.sh
vin in 0 pulse(0 1.8 2n 0.1n 0.1n {${period}n/2 - 0.1n} ${period}n 14)
vtap0 tap0 0 pulse(0 1.8 2n 0.1n 0.1n {${period}n/2 - 0.1n} ${period}n 14)
vtap8 tap8 0 pulse(0 1.8 {2n + $delay} 0.1n 0.1n {${period}n/2 - 0.1n} ${period}n $count)
vreplica replica 0 0.5
.options method=trap interp
.control
set num_threads=1
set filetype=binary
tran 0.05n $stop
let searched = v(in) * 0 + $searched
write $name.ngraw v(in) v(tap0) v(tap8) v(replica) searched
.endc
.end
DECK
    (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    cp "$work/$name.ngraw" .
}

# nine pulses at a first period, then the rest at a second one, as the
# bench's written run; tap 8 follows by a known delay throughout
write_switch_case() {
    name=$1 first=$2 second=$3 delay=$4
    stop=$(calc "2 + 8 * $first + 8 * $second")n
    next=$(calc "2 + 8 * $first + $second")n
    cat > "$work/$name.cir" <<DECK
toucan line case $name, written by tests/cases/line_cases.sh
vin in in_second pulse(0 1.8 2n 0.1n 0.1n {${first}n/2 - 0.1n} ${first}n 9)
vin_second in_second 0 pulse(0 1.8 $next 0.1n 0.1n {${second}n/2 - 0.1n} ${second}n 7)
vtap0 tap0 tap0_second pulse(0 1.8 2n 0.1n 0.1n {${first}n/2 - 0.1n} ${first}n 9)
vtap0_second tap0_second 0 pulse(0 1.8 $next 0.1n 0.1n {${second}n/2 - 0.1n} ${second}n 7)
vtap8 tap8 tap8_second pulse(0 1.8 {2n + $delay} 0.1n 0.1n {${first}n/2 - 0.1n} ${first}n 9)
vtap8_second tap8_second 0 pulse(0 1.8 {$next + $delay} 0.1n 0.1n {${second}n/2 - 0.1n} ${second}n 6)
vreplica replica 0 0.5
.options method=trap interp
.control
set num_threads=1
set filetype=binary
tran 0.05n $stop
let searched = v(in) * 0 + 1
write $name.ngraw v(in) v(tap0) v(tap8) v(replica) searched
.endc
.end
DECK
    (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    cp "$work/$name.ngraw" .
}

# long ends at 0.275 V of overdrive, short ends at 0.675 V
write_case line_band0_low 9 9n 13
write_case line_band0_high 3 3n 13
write_case line_band1_low 13 13n 13
write_case line_band1_high 4.5 4.5n 13
write_case line_band2_low 18 18n 13
write_case line_band2_high 6 6n 13

# tap 8 stops after ten pulses
write_case line_lost_edge 9 9n 10

# period search lost a pulse, measured run clean
write_case line_search_lost 9 9n 13 0

# clock period left far from the delay
write_case line_period_mismatch 10 9n 13

# first period 12% short of the delay, second period equal to it
write_switch_case line_period_switch 6.5 7.4 7.4n

# second period 8% long of the delay
write_switch_case line_period_switch_off 6.5 8 7.4n

# garbled copy: cut short in its data
head -c 1200 line_band0_low.ngraw > line_truncated.ngraw
