Dummy node buffer ran out of current
====================================

The unity-gain buffer that holds the dummy node at control first had a 20 uA
tail. While only one side of the pump was switched to control, the other side
drove its whole current into the dummy node, up to 50 uA at 1.3 V of control,
and the dummy node ran up to 1.56 V.

A five-transistor amplifier can sink or source no more than its tail current.
The tail was raised to 50 uA and the input pair widened so that the tail keeps
working at 0.5 V of control.
