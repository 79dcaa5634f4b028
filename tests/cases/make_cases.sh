#!/bin/sh
# writes every rc_*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
# named .ngraw because the project ignores *.raw
set -eu
out=${1:-$(dirname "$0")/../../build/cases}
mkdir -p "$out" && cd "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

cat > "$work/reader.cir" <<'DECK'
toucan waveform reader case, written by tests/cases/make_cases.sh
vdd vdd 0 1.8
* 10 kohm load, so the supply delivers 180 uA
rload vdd 0 10k
* crossings of 0.9 V at 1.05 ns (rise) and 3.15 ns (fall) on the 0.1 ns grid
vin in 0 pulse(0 1.8 1n 100p 100p 2n 4n)
rtap in tap0 1k
ctap tap0 0 1p
.options method=trap interp
.control
set num_threads=1
tran 0.1n 6n
set filetype=binary
write rc_binary.ngraw v(tap0) v(in) i(vdd)
set filetype=ascii
write rc_ascii.ngraw v(tap0) v(in) i(vdd)
ac dec 2 1e6 1e9
set filetype=binary
write rc_ac.ngraw v(tap0)
.endc
.end
DECK

(cd "$work" && ngspice -b reader.cir > reader.log 2>&1) || { cat "$work/reader.log"; exit 1; }
cp "$work/rc_binary.ngraw" "$work/rc_ascii.ngraw" "$work/rc_ac.ngraw" .

# garbled copy: the binary file cut short in its data
head -c 1500 rc_binary.ngraw > rc_truncated.ngraw
