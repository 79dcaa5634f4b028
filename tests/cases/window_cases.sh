#!/bin/sh
# writes every window_*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
set -eu
cases=$(cd "$(dirname "$0")" && pwd)
out=${1:-$(dirname "$0")/../../build/cases}
mkdir -p "$out" && cd "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

. "$cases/calc.sh"

run() {
    name=$1
    (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    cp "$work/$name.ngraw" .
}

# control ramps 0.18 V up in 9 us and back over a replica at 0.53 V. The flag
# switches within 1 ns at 4.5 us (overdrive 0.26 V on the way up) and at 14 us
# (0.25 V on the way down) for the low sweep, at 4.5 us (0.70 V) and 14 us
# (0.69 V) for the high sweep. The supply delivers 100 uA into 18 kohm.
# flags=2 adds a second pair of edges 50 ns after the first.
write_sweep() {
    name=$1 base=$2 flag=$3 start=$4 flags=${5:-1}
    top=$(calc "$base + 0.18")
    if [ "$start" = high ]; then first=1.8 second=0; else first=0 second=1.8; fi
    extra=""
    if [ "$flags" = 2 ]; then
        extra="4.5495u $second 4.5505u $first 4.5995u $first 4.6005u $second"
    fi
    cat > "$work/$name.cir" <<DECK
toucan window case $name, written by tests/cases/window_cases.sh
vcontrol control 0 pwl(0 $base 9u $top 18u $base)
vreplica replica 0 0.53
vflag $flag 0 pwl(0 $first 4.4995u $first 4.5005u $second $extra 13.9995u $second 14.0005u $first 18u $first)
vother other 0 0
vwindow window_vdd 0 1.8
rload window_vdd 0 18k
.options method=trap
.control
set num_threads=1
set filetype=binary
tran 10n 18u
write $name.ngraw v(control) v(replica) v($flag) v(other) v(window_vdd) i(vwindow)
.endc
.end
DECK
    run "$name"
}

write_sweep window_sweep_low 0.70 below high
write_sweep window_sweep_high 1.14 above low
write_sweep window_sweep_chatter 1.14 above low 2

# the flag never switches
cat > "$work/window_sweep_stuck.cir" <<DECK
toucan window case window_sweep_stuck, written by tests/cases/window_cases.sh
vcontrol control 0 pwl(0 1.14 9u 1.32 18u 1.14)
vreplica replica 0 0.53
vflag above 0 0
vwindow window_vdd 0 1.8
rload window_vdd 0 18k
.options method=trap
.control
set num_threads=1
set filetype=binary
tran 10n 18u
write window_sweep_stuck.ngraw v(control) v(replica) v(above) v(window_vdd) i(vwindow)
.endc
.end
DECK
run window_sweep_stuck

# preset rises at 100 ns (half swing at 100.05 ns) and control moves in a straight line from
# its start to 1.13 V over the given time, then stays. preset_level sits at 1.13 V and the
# replica at 0.53 V, so the preset overdrive is 0.60 V. Control is within 5 mV of 1.13 V from
# 130 - 30 * 0.005 / 0.57 = 129.737 ns in the down case and from 150 - 50 * 0.005 / 1.13 =
# 149.779 ns in the up case: settling times of 29.687 and 49.729 ns.
write_settle() {
    name=$1 start=$2 end=$3
    cat > "$work/$name.cir" <<DECK
toucan window case $name, written by tests/cases/window_cases.sh
vcontrol control 0 pwl(0 $start 100n $start $end 1.13 300n 1.13)
vreplica replica 0 0.53
vpreset preset 0 pwl(0 0 100n 0 100.1n 1.8)
vlevel preset_level 0 1.13
.options method=trap
.control
set num_threads=1
set filetype=binary
tran 0.1n 300n
write $name.ngraw v(control) v(replica) v(preset) v(preset_level)
.endc
.end
DECK
    run "$name"
}

write_settle window_settle_down 1.7 130n
write_settle window_settle_up 0 150n

# control still moving at the end of the run
write_settle window_settle_late 1.7 295n

# settled before the end of the run but not by the end of the preset, 66.667 ns after the
# preset edge at 100.05 ns: from 0 V to 1.13 V at 200 ns, control is 1.13 * 66.717 / 100 =
# 0.75390 V there, 376.10 mV low; from 1.7 V to 1.13 V at 250 ns it is 1.7 - 0.57 * 66.717 /
# 150 = 1.44648 V, 316.48 mV high
write_settle window_settle_up_slow 0 200n
write_settle window_settle_down_slow 1.7 250n

# settled, but the run stops 150 ns in, before the preset has lasted its time
sed -e 's/tran 0.1n 300n/tran 0.1n 150n/' -e 's/window_settle_down/window_settle_short/g' \
    "$work/window_settle_down.cir" > "$work/window_settle_short.cir"
run window_settle_short

# preset never rises
sed -e 's/pwl(0 0 100n 0 100.1n 1.8)/0/' -e 's/window_settle_down/window_settle_no_preset/g' \
    "$work/window_settle_down.cir" > "$work/window_settle_no_preset.cir"
run window_settle_no_preset

# garbled copy: cut short in its data
head -c 1500 window_sweep_high.ngraw > window_sweep_truncated.ngraw
