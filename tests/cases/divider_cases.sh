#!/bin/sh
# writes every divider_*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
set -eu
out=${1:-$(dirname "$0")/../../build/cases}
mkdir -p "$out" && cd "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# clock crosses 0.9 V rising at 2.05 ns + k * 4 ns and reset_b at 20.05 ns. divided rises at
# divided_start + 50 ps, so 300 ps after a clock edge for 26.3 ns, and falls 7.9 ns later, 200 ps
# after a clock edge.
write_case() {
    name=$1 divided_start=$2 divided_period=$3
    cat > "$work/$name.cir" <<DECK
toucan divider case $name, written by tests/cases/divider_cases.sh
vclock clock 0 pulse(0 1.8 2n 100p 100p 1.9n 4n)
vreset reset_b 0 pwl(0 0 20n 0 20.1n 1.8)
vdivided divided 0 pulse(0 1.8 $divided_start 100p 100p {$divided_period/2-0.2n} $divided_period)
.options method=trap
.control
set num_threads=1
set filetype=binary
tran 0.05n 402n
write $name.ngraw v(clock) v(divided) v(reset_b)
.endc
.end
DECK
    (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    cp "$work/$name.ngraw" .
}

write_case divider_known 26.3n 16n

# divides by three
write_case divider_by_three 26.3n 12n

# rises while reset_b is still low
write_case divider_early 10.3n 16n

# garbled copy: cut short in its data
head -c 1500 divider_known.ngraw > divider_truncated.ngraw
