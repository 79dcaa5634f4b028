Pump bias loops oscillated
==========================

The pump current is set by two amplifiers, one holding the top of the 16 kOhm
res_high_po at control and one holding its bottom at the replica voltage. With
no compensation both ends of the resistor oscillated by about 1 V at tens of
MHz after a 200 mV step of control, and the pump current swung between 2 and
28 uA.

Both ends of the resistor are high-impedance nodes, so the loop holding the
bottom had two high-impedance poles and far too much bandwidth. A 0.2 pF
cap_mim_m3_1 Miller capacitor from the sink gate to the bottom of the resistor
makes that loop settle well ahead of the other one. After the fix a 200 mV
step of control settles within about 20 ns.
