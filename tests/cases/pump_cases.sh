#!/bin/sh
# writes every pump_*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
set -eu
out=${1:-$(dirname "$0")/../../build/cases}
mkdir -p "$out" && cd "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# tap 0 rises every 5 ns from 2 ns for 46 cycles, and tap 8 rises error ps
# after each tap 0 edge, once per tap8_period. control sits at 1.05 V.
write_case() {
    name=$1 error=$2 tap8_period=$3
    cat > "$work/$name.cir" <<DECK
toucan pump case $name, written by tests/cases/pump_cases.sh
vtap0 tap0 0 pulse(0 1.8 2n 100p 100p 2.4n 5n)
vtap8 tap8 0 pulse(0 1.8 {2n + $error} 100p 100p 2.4n $tap8_period)
vcontrol control 0 1.05
.options method=trap
.control
set num_threads=1
set filetype=binary
tran 0.5n 232n
write $name.ngraw v(tap0) v(tap8) v(control)
.endc
.end
DECK
    (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    cp "$work/$name.ngraw" .
}

write_case pump_late 12p 5n
write_case pump_early -7p 5n

# tap 8 gains 0.25 ps a cycle, 10 ps over the 40 measured cycles
write_case pump_drifting 12p 5.00025n

# garbled copy: cut short in its data
head -c 1500 pump_late.ngraw > pump_truncated.ngraw
