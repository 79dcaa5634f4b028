Pump charge error per cycle
===========================

With equal up and down pulses from the PFD at zero phase error, the pump took
1.1 to 1.35 fC a cycle out of control, about 45 ps of static phase offset at
26 uA, against a 30 ps limit that also has to cover mismatch.

Three causes were found in turn. The hold switches sat in series between the
steering switches and control, so the node between them charged during each
pulse and the two sides of the pump did not see the same path. The single
steering transistors conduct only at one end of the gate swing, because the
pfet threshold is close to 1 V, so up and down switched at different points of
their edges. Slow edges from the PFD outputs widened that difference.

The hold switches were moved ahead of the steering switches, so the path into
control and the path into the dummy node are equal. Each steering switch is a
transmission gate, and every steering drive is rebuilt by two inverters inside
the pump. The charge error fell to 0.35 fC a cycle (about 13 ps) at typical
with ideal clocks. Stronger second inverters made it worse again, so they are
kept at the size of the first.
