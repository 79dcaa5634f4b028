#!/bin/sh
# writes every dutysettle_*.ngraw case with ngspice into the folder given, build/cases by default;
# tests/conftest.py runs it once a pytest session, and no case is committed
set -eu
out=${1:-$(dirname "$0")/../../build/cases}
mkdir -p "$out" && cd "$out"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# tap 0 and tap 8 at 200 MHz, one period apart; preset falls at 10 ns with the integrator at a
# given level; the spine at a given period with 100 ps edges, 1.5 ns high at half supply until
# the switch, then a given high time
settling_case() {
    name=$1 switch=$2 high=$3 spine_period=$4 integrate=$5 enable=$6
    cat > "$work/$name.cir" <<DECK
toucan duty settling case $name, written by tests/cases/dutysettle_cases.sh
vdd vdd 0 1.8
vtap0 tap0 0 pulse(0 1.8 1n 100p 100p 2.4n 5n)
vtap8 tap8 0 pulse(0 1.8 6n 100p 100p 2.4n 5n)
vpreset preset 0 pwl(0 1.8 10n 1.8 10.1n 0)
venable duty_enable 0 pwl($enable)
vwide wide 0 pulse(0 1.8 0.3n 100p 100p 1.4n $spine_period)
vnarrow narrow 0 pulse(0 1.8 0.3n 100p 100p $high $spine_period)
bspine spine 0 v = (time < $switch) ? v(wide) : v(narrow)
.subckt holder out
vintegrate integrate 0 pwl($integrate)
rout integrate out 1k
.ends holder
xdut out holder
.options method=trap
.control
set num_threads=1
set filetype=binary
tran 1n 330n
write $name.ngraw v(spine) v(tap0) v(tap8) v(vdd) v(duty_enable) v(preset) v(xdut.integrate)
.endc
.end
DECK
    (cd "$work" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { cat "$work/$name.log"; exit 1; }
    cp "$work/$name.ngraw" .
}

# duty_enable from 20 to 110 ns, or also from 130 to 220 ns and from 240 ns to the end
one="0 0 20n 0 20.1n 1.8 110n 1.8 110.1n 0"
three="$one 130n 0 130.1n 1.8 220n 1.8 220.1n 0 240n 0 240.1n 1.8"

# from ground to 0.95 V, or from the supply to 0.955 V or 0.97 V
ground="0 0 8n 0.95"
supply="0 1.8 8n 0.955"
supply_far="0 1.8 8n 0.97"

# 60% until 50.2 ns, then 1.25 ns high at half supply, 50%
settling_case dutysettle_known_ground 50.2n 1.15n 2.5n "$ground" "$three"
settling_case dutysettle_known_supply 50.2n 1.15n 2.5n "$supply" "$one"

# the supply run ending reset 20 mV from the ground run
settling_case dutysettle_far_supply 50.2n 1.15n 2.5n "$supply_far" "$one"

# 60% throughout, never settles
settling_case dutysettle_unsettled_ground 1 1.15n 2.5n "$ground" "$three"

# spine at the reference rate
settling_case dutysettle_undoubled_ground 50.2n 2.4n 5n "$ground" "$three"

# garbled copy: cut short in its data
head -c 30000 dutysettle_known_ground.ngraw > dutysettle_truncated_ground.ngraw
