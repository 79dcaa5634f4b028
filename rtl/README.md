# Control logic

The control logic runs at a quarter of the reference from the transistor divider. It brings the
loop up from reset, searches the three bands on the window comparators, checks the taps for a
harmonic or stuck line before it reports lock, watches the lock, and hands the clock to the spine
only after the duty buffer has settled. Every asynchronous input passes two flops before any
decision. A lost reference stops the logic clock, so the refloss flag also acts through the
output gates without it.

| Module | File | Contents |
|---|---|---|
| toucan_logic | toucan_logic.sv | top level |
| toucan_synchronizer | toucan_synchronizer.sv | two flops, used for the reset release and every asynchronous input |
| toucan_registers | toucan_registers.sv | four-phase port, mode, band, status, command |
| toucan_sequencer | toucan_sequencer.sv | states, counts, band search, restarts |
| toucan_tap_check | toucan_tap_check.sv | four agreeing samples, pattern decode, check timeout, loss of lock |
| toucan_output_stage | toucan_output_stage.sv | output flops and the override by lost |
| toucan_pkg | toucan_pkg.sv | state, mode and verdict codes, counts |

rtl/files.f lists the files in compile order.

## Ports

| Port | Direction | Function |
|---|---|---|
| clock | in | reference / 4 from the divider |
| reset_b | in | chip reset, asserted asynchronously, released on the clock |
| below, above | in | window comparators, asynchronous |
| sample[8:1] | in | tap samplers, asynchronous |
| lost | in | refloss flag, asynchronous |
| request, write, address[1:0], write_data[7:0] | in | host register port, four-phase |
| acknowledge, read_data[7:0] | out | host register port |
| enable | out | bias and starver bias, low in standby |
| gate | out | line input gate |
| band1, band2 | out | band, thermometer code |
| pfd_enable, pfd_clear | out | detector enable flop and clear |
| pump_hold, pump_preset | out | pump hold and preset switches |
| duty_enable, double, sense_spine | out | duty buffer |
| duty_preset | out | duty integrator preset, high in reset except in standby |
| select_reference, run | out | clockselect |
| select_reset_b | out | clockselect reset, low in reset once run has fallen and at once while lost is high |
| refloss_clear | out | clears the refloss flag |
| locked, reference_lost | out | status pins |

## States

Outputs are registered. The loop controls (enable, gate, band, detector, pump, refloss_clear)
pass one more flop than the spine controls (run, sense_spine, duty_enable, double,
select_reference, locked), so they follow the state two clocks after a change and the spine
controls one clock after. The counts below are clocks of the state.

| State | Outputs | Leaves when |
|---|---|---|
| reset | enable high (low after 2 clocks in standby), gate low, pfd_enable low, pfd_clear, pump_hold and refloss_clear high | 12 clocks, held while in standby or while the synchronised lost is high: preset |
| preset | gate low, pfd_clear, pump_hold and pump_preset high, band set, pfd_enable low for the first clock and then high | 4 clocks: track |
| track | gate and pfd_enable high, pump and detector released | flags ignored for 2 clocks. below on two clocks in a row: next band, or failed in band 2 or with the override. above on two clocks in a row: previous band, or failed in band 0 or with the override. 8 clocks in a row in the window: check. 64 clocks: restart |
| check | as track | a window flag on two clocks in a row: track. Otherwise four agreeing samples of taps 1, 3, 5, 7 (and 2, 6 when the odd taps read 1100): lock pattern to locked, harmonic to a restart one band lower (failed in band 0 or with the override), anything else to a restart in the same band. No decision in 32 clocks: restart |
| locked | as track, locked high, duty_enable high in times one and times two, run high after 64 clocks and sense_spine two clocks after run | two of the last four samples not the lock pattern, or a window flag on two clocks in a row: track |
| failed | as reset, with enable high | restart command or a mode change: reset |

A restart is a preset in the band the rule names. The fourth restart of a search, counting the
track watchdog, goes to failed instead. The count starts again on entering reset or locked.
From any state, the synchronised lost, a restart command or standby leads to reset.

| Pattern of taps 1, 3, 5, 7 | Taps 2, 6 | Verdict |
|---|---|---|
| 1100 | 0, 1 | lock |
| 1100 | 1, 0 | three periods, one band lower |
| 1010 | not read | two periods, one band lower |
| 0000, 1111 | not read | stuck, same band |
| any other | not read | same band |

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | mode | 1:0, 00 standby, 01 bypass, 10 times one, 11 times two | 11 |
| 1 | band | 2 override, 1:0 band | 000 |
| 2 | status, read only | 0 locked, 1 search failed, 2 reference lost, 4:3 band in use, 7:5 restarts | |
| 3 | command | 0 restart, self-clearing, reads 0 | |

The host raises request with address, write and write_data held. The logic synchronises request,
performs the access on the third clock edge, raises acknowledge, and drops it once the
synchronised request has fallen. read_data holds the value read until the next access, and a
write returns the register's value from before the write. The port does not answer while the
reference is stopped, because the logic clock stops with it.

## Behaviour where the state table is silent

- The band field is where a search starts. It is loaded into the band in use by the restart
  command and on leaving failed, and at every preset while the override is set. A band of 3 is
  taken as 2. A kept band (standby, reference loss) is not reloaded.
- Status bit 2 and the reference_lost pin are set by the loss and stay high until the next lock
  or restart command, so a host that reads status after the reference has returned still sees
  it. The restart count runs from chip reset or the last restart command and saturates at 7.
- lost forces sense_spine low along with pfd_clear, pump_hold, duty_enable, run, locked and
  reference_lost, so the duty sense is back on the monostable whenever run is forced low. It also
  drives select_reset_b low at once, and the synchronised flag keeps it low until the logic
  leaves reset, because a stopped reference leaves its own grant in the clock selector.
- The clock selector lets go of a clock only on that clock's falling edges. duty_enable therefore
  falls two clocks after run falls or select_reference rises, so the duty buffer's clock runs
  until the selector has released it. On every entry into reset run falls first and
  select_reset_b follows two clocks later, with both grants already dropped. select_reset_b
  rises on the first clock of preset and run, in bypass, one clock after it.
- sense_spine rises two clocks after run, once the spine carries the clock, so the duty loop
  never integrates the spine's last low phase before the selector has passed the clock. It falls
  with run.
- Every preset holds pfd_enable low for its first clock. The detector's enable flop is reset on
  every attempt and is released again by the first tap-0 edge after the gate opens (failure note
  "Detector not re-armed on a restart").
- The first two samples in check are skipped, because they were taken in track and are still in
  the synchroniser, as the window flags are at the start of track (failure note "Check decided
  on the settling loop"). The 32-clock timeout counts from the start of check.
- A change between times one and times two while locked drops run and sense_spine, changes double
  a clock later, and runs the 64 settling clocks again (failure note "Runt on a change between
  times one and times two"). Leaving bypass also restarts the 64 clocks.
- In bypass select_reference is high in every state and run in every state but reset, the
  search goes on, and duty_enable is low. A restart written in bypass therefore holds the spine
  low through reset and gives the reference back from preset. In standby the state is held in reset with the band kept. enable falls two
  clocks after run has fallen, and on leaving standby the 12 clocks of reset run with enable high.
- In locked the band never changes. A lock lost goes to track, which moves the band if the window
  flags say so.

## Synthesis

The logic bench synthesises the RTL with yosys (read_slang, synth, dfflibmap and abc on
sky130_fd_sc_hd__tt_025C_1v80.lib, leaving out the lpflow and probe cells) and fails if a latch
or a cell outside that library is left. The run of `signoff sim signoff/toucan.toml logic --out
build/logic` gave 411 cells, of which 120 are flops (105 dfrtp, 15 dfstp), and 4757 um² of cell
area. The kit's stock OpenROAD flow places and routes it (flow/, doc/flow.rst).

## Logic bench

benches/logic.py runs the synthesis check, the reset test and every case in Icarus, and prints
`failures`, `cases` and `reset_unknown_outputs`. The reset test checks every output bit for X or
Z in reset before any clock edge, after the release and twenty clocks later. A checker
(benches/logic/toucan_logic_checker.sv) watches every case for these rules: run on the line's
clock only in locked, duty_enable only in locked or in the two clocks after the line's clock left
the spine, and never falling sooner, sense_spine only with run and not before run has been high for
two clocks, select_reset_b low only with run low for two clocks or lost high, pump_preset only with
pump_hold and the gate shut, nothing running while enable is low, every output forced within 10
ps of lost, no preset, gate closing or band change while the spine is live or was live at the
previous clock, double never changed with the spine live, and the detector re-armed before every
opening of the gate. The cases around the model also fail on any spine phase shorter than 45% of
the fastest doubled period of the case, and on any spine edge once run has been low for four
reference periods. The model's clock selector (model/clockselect.sv) follows the transistor cell:
an enable moves only on two falling edges of its own clock, or is cleared by the reset.

Ten directed cases drive the logic alone: a search below to failed, a search above to failed,
the window filter, the override in both directions and on a harmonic, every pattern and the
fourth restart, the check timeout, lock and both ways of losing it with the 64 settling clocks
counted exactly, four watchdog restarts, register writes landing in every state, and control leaving the window
during check, which goes back to track in the same band without a restart.

Twenty-three cases close the loop around the real-number model (model/) at its nominal tt
parameters. The model is not fitted here.

| Case | Shows |
|---|---|
| lock_160, lock_200, lock_240 | lock from reset, one period of line delay, spine at twice the reference with 45 to 55% duty, status |
| duty_40_at_160, duty_60_at_160, duty_40_at_240, duty_60_at_240 | the same at both ends of the reference duty range |
| lock_range | 160 to 240 MHz in 20 MHz steps at 40, 50 and 60% duty, each point entered from standby with a restart in band 0 |
| harmonic_two_periods, harmonic_three_periods | after a first lock, a restart in band 2 with the model's first preset in band 2 moved 0.3 V (0.335 V at 240 MHz) below the preset level, so the line starts beyond two (three) periods. The check reads 1010 (1100 with taps 2 and 6 at 1 and 0), restarts one band lower and locks at one period |
| stuck_line | the model's line passes no edge through the first four openings of the gate. The check reads 0000, restarts in band 0 three times, and the fourth restart fails the search with the pump held and status set |
| broken_line | the bench forces stage 3 of the model's line low. The search stays in band 0 and fails without a lock |
| search_below_every_band | a 50 MHz reference: below in bands 0, 1 and 2, then failed with the pump held and status set |
| search_above_every_band | a 400 MHz reference: control runs out of the window during check, back to track, above in band 0, failed, and locked never rises. Then 330 MHz and a restart in band 2: above in bands 2 and 1, lock in band 0 |
| override_failed | 240 MHz with band 2 under the override: above turns into failed. Without the override the search steps down and locks |
| reference_lost_1us, reference_lost_100ns | the flag raised and latched, duty buffer off, integrator held from the trip, spine silent until run rises again, flag cleared only in reset, band kept, lock again |
| mode_changes | all twelve changes between the four modes, each judged on the spine |
| standby_reentry | band 2 kept from 160 MHz, the reference raised to 240 MHz in standby, re-entry through reset and preset in band 2, above, lock in band 1 |
| times_one_bypass_and_back | after a lock, times one, bypass with the reference on the spine, and times one again |
| bypass_reference_lost | 160 MHz with a 60% reference in bypass; the reference stops 1 ns into a high phase for 1 us. The spine goes low once the loss is flagged, stays low after the reference returns, and follows the reference again from preset |
| restart_in_bypass | a restart written in bypass holds the spine low through reset, gives the reference back from preset, locks in the background, and times two follows |
| random_host | after a lock, 60 random mode, band, restart and status accesses at random moments (fixed seed), judged by the checker and the runt monitor, then a restart that must lock |

Results of `signoff sim signoff/toucan.toml logic --out build/logic` on this tree (model,
nominal tt parameters): failures 0, cases 33, reset_unknown_outputs 0. Lock times from reset
release in the same run:

| Case | locked rises | run rises |
|---|---|---|
| lock_160 | 858 ns | 2458 ns |
| lock_200 | 688 ns | 1968 ns |
| lock_240 | 574 ns | 1641 ns |
| duty_40_at_240 | 624 ns | 1691 ns |

run rises 64 clocks after locked, so at 160 MHz it comes 1.6 us after lock. The harmonic cases
lock in band 1 after one restart, 2.3 us (two periods, 200 MHz) and 1.9 us (three periods, 240
MHz) after the restart command, run included. The model at the slow and fast corners and the
transistor blocks around the logic were not run here.
