Logic place and route
=====================

The control logic (rtl/, top toucan_logic) goes through the kit's stock OpenROAD flow
(OpenROAD-flow-scripts in $FLOW_HOME, platform sky130hd) from flow/config.mk, with SystemVerilog
read by yosys through read_slang. benches/flow.py runs the whole flow into the bench's own run
folder, then times the routed netlist with its extracted parasitics in OpenSTA, one corner at a
time, with a 5% derate (cell and net delays times 0.95 early and 1.05 late) and propagated
clocks. The flow is given both timing corners, so its resizer repairs setup and hold at each,
with 0.1 ns of hold margin to cover the derate that it does not apply itself.

Constraints
-----------

flow/constraint.sdc sets the logic clock at 16.667 ns, a quarter of the 240 MHz reference, with
0.2 ns of uncertainty. The window flags, tap samples, loss flag, host request and reset enter
two-flop synchronisers and are false paths. The host holds address, write and data from request
until acknowledge, and the registers read them only after the request has passed its
synchroniser, so they get a whole clock. acknowledge and read_data go back to a host on its own
clock and are false paths. The loss flag reaches its outputs through gates alone, because a lost
reference stops the clock, and those paths are false too. Every other output drives an analog
block through its own buffer and leaves 4 ns of the period to it.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Note
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - the nearest to ss at 1.71 V and 125 C, at a lower supply
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - the nearest to ff at 1.89 V and -40 C, at a higher supply

The parasitics come from the flow's own extraction at its typical RC.

Results
-------

``signoff sim signoff/toucan.toml flow`` (``make flow``), routed layout of the logic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - routing violations after detailed routing
     - 0
     - 0
   * - setup slack, slow
     - at least 0 ns
     - 9.30 ns
   * - hold slack, slow
     - at least 0 ns
     - 0.45 ns
   * - setup slack, fast
     - at least 0 ns
     - 11.58 ns
   * - hold slack, fast
     - at least 0 ns
     - 0.05 ns

The block is 126.6 um square with 735 cells other than fill cells, 188 of them tap cells
(6_final.def of that run; doc/plots/logic_routed.png, ``make flow-plot``). The run before the
clock selector's reset output was added gave a 122.3 um block and 8.81, 0.50, 11.54 and 0.07 ns.
Without the two corners the flow repaired hold at
typical only and the fast hold slack was -0.006 ns.

The flow's own ``make lvs`` fails as installed, so LVS of the routed logic is not claimed, and
the routed GDS is not checked against the kit's DRC decks here.
