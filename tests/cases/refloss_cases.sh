#!/bin/sh
# writes every refloss_*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
set -eu
out=${1:-$(dirname "$0")/../../build/cases}
mkdir -p "$out" && cd "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# a 160 MHz clock at 40% duty crosses 0.9 V rising at 2.05 ns + k * 6.25 ns and falling 2.5 ns
# later. The first train of 16 cycles falls last at 98.3 ns, the second starts at 200 ns and the
# clock is held high from 300.05 ns. clear is high from 150 to 160 ns, with no edges, and from
# 250 to 260 ns, with edges.
write_case() {
    name=$1 lost=$2
    cat > "$work/$name.cir" <<DECK
toucan refloss case $name, written by tests/cases/refloss_cases.sh
vfirst first 0 pulse(0 1.8 2n 100p 100p 2.4n 6.25n 16)
vsecond second first pulse(0 1.8 200n 100p 100p 2.4n 6.25n 16)
vstuck clock second pwl(0 0 300n 0 300.1n 1.8)
vclear clear 0 pwl(0 0 150n 0 150.1n 1.8 160n 1.8 160.1n 0 250n 0 250.1n 1.8 260n 1.8 260.1n 0)
vlost lost 0 pwl($lost)
.options method=trap
.control
set num_threads=1
set filetype=binary
tran 0.05n 360n
write $name.ngraw v(clock) v(clear) v(lost)
.endc
.end
DECK
    (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    cp "$work/$name.ngraw" .
}

# trips 30 ns after the stop low, clears 1 ns after clear rises with edges, trips 25 ns after the stop high
write_case refloss_known "0 0 128.25n 0 128.35n 1.8 250.95n 1.8 251.05n 0 325n 0 325.1n 1.8"

# the same with a false trip while the first train runs
write_case refloss_false "0 0 49.95n 0 50.05n 1.8 51.95n 1.8 52.05n 0 128.25n 0 128.35n 1.8 250.95n 1.8 251.05n 0 325n 0 325.1n 1.8"

# drops when the edges return, before clear
write_case refloss_dropped "0 0 128.25n 0 128.35n 1.8 229.95n 1.8 230.05n 0 325n 0 325.1n 1.8"

# garbled copy: cut short in its data
head -c 1500 refloss_known.ngraw > refloss_truncated.ngraw
