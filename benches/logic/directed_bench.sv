`timescale 1ns/1ps

import toucan_pkg::*;

module directed_bench;

  logic       clock = 1'b0;
  logic       reset_b;
  logic       below = 1'b0;
  logic       above = 1'b0;
  logic [8:1] sample = '0;
  logic       lost = 1'b0;
  logic       request = 1'b0;
  logic       write = 1'b0;
  logic [1:0] address = '0;
  logic [7:0] write_data = '0;
  wire        acknowledge;
  wire  [7:0] read_data;
  wire        enable, gate, band1, band2, pfd_enable, pfd_clear, pump_hold, pump_preset;
  wire        duty_enable, duty_preset, double, sense_spine, select_reference, run, refloss_clear;
  wire        select_reset_b, locked, reference_lost;

  string name;
  int    failures = 0;
  int    checks = 0;

  toucan_logic dut (.*);

  toucan_logic_checker assertions (
    .clock, .lost, .enable, .gate, .band1, .band2, .pfd_enable, .pfd_clear, .pump_hold,
    .pump_preset, .duty_enable, .duty_preset, .double, .sense_spine, .select_reference, .run, .select_reset_b, .locked,
    .reference_lost
  );

  // the logic clock at a 200 MHz reference
  always #10 clock = !clock;

  task automatic check(input string what, input bit good, input string detail = "");
    checks++;
    if (good) begin
      $display("check %s: pass", what);
    end else begin
      failures++;
      $display("check %s: FAIL %s", what, detail);
    end
  endtask

  task automatic clocks(input int count);
    repeat (count) @(posedge clock);
    #1;
  endtask

  // host side of the four-phase port, on a clock of its own phase
  task automatic host_access(input bit is_write, input logic [1:0] where, input logic [7:0] data,
                             output logic [7:0] value);
    #3.7;
    address = where;
    write = is_write;
    write_data = data;
    #2 request = 1'b1;
    wait (acknowledge === 1'b1);
    value = read_data;
    #5 request = 1'b0;
    wait (acknowledge === 1'b0);
    #5;
  endtask

  task automatic host_write(input logic [1:0] where, input logic [7:0] data);
    logic [7:0] ignored;
    host_access(1'b1, where, data, ignored);
  endtask

  task automatic host_read(input logic [1:0] where, output logic [7:0] value);
    host_access(1'b0, where, 8'd0, value);
  endtask

  task automatic wait_state(input state_t target, input int limit, output bit reached);
    reached = 1'b0;
    for (int i = 0; i < limit && !reached; i++) begin
      @(posedge clock);
      #1 reached = (dut.state == target);
    end
  endtask

  task automatic expect_state(input string what, input state_t target, input int limit);
    bit reached;
    wait_state(target, limit, reached);
    check(what, reached, $sformatf("state %s after %0d clocks", state_name(dut.state), limit));
  endtask

  task automatic start;
    reset_b = 1'bx;
    #0.5 reset_b = 1'b0;
    clocks(3);
    @(negedge clock) reset_b = 1'b1;
    assertions.armed = 1'b1;
  endtask

  // window and tap stimulus
  task automatic in_window;
    below = 1'b0;
    above = 1'b0;
  endtask

  task automatic odd_taps(input logic [3:0] odd, input logic tap2, input logic tap6);
    sample[1] = odd[3];
    sample[3] = odd[2];
    sample[5] = odd[1];
    sample[7] = odd[0];
    sample[2] = tap2;
    sample[6] = tap6;
  endtask

  task automatic lock_taps;
    odd_taps(4'b1100, 1'b0, 1'b1);
  endtask

  // taps that alternate between two patterns, so no four samples agree
  task automatic disagreeing_taps(input int count);
    for (int i = 0; i < count; i++) begin
      odd_taps(i[0] ? 4'b1100 : 4'b0110, 1'b0, 1'b1);
      @(posedge clock);
      #1;
    end
  endtask

  function automatic string state_name(input logic [2:0] code);
    state_t named;
    named = state_t'(code);
    return named.name();
  endfunction

  function automatic int band_pins;
    return band2 ? 2 : (band1 ? 1 : 0);
  endfunction

  // reaches locked in the given band, with the window quiet and the lock pattern held
  task automatic reach_lock(input string what);
    in_window;
    lock_taps;
    expect_state({what, "_locked"}, STATE_LOCKED, 200);
  endtask

  logic [7:0] value;
  bit         reached;
  bit         watch_writes = 1'b0;
  bit   [5:0] written = '0;

  // the state in which each register write lands
  always @(posedge clock)
    if (watch_writes && dut.registers.access && dut.registers.write)
      written[dut.state] <= 1'b1;

  initial begin
    if (!$value$plusargs("case=%s", name)) begin
      $display("case none: FAIL no +case given");
      $finish;
    end
    $display("case %s: start", name);
    start;

      // below in every band, then a search that cannot succeed
      if (name == "search_up_to_failed") begin
        expect_state("preset_first", STATE_PRESET, 20);
        check("preset_band0", band_pins() == 0);
        for (int band = 0; band < 3; band++) begin
          expect_state($sformatf("track_band%0d", band), STATE_TRACK, 20);
          below = 1'b1;
          if (band < 2) begin
            expect_state($sformatf("preset_after_below_band%0d", band), STATE_PRESET, 20);
            clocks(3);
            check($sformatf("band_after_below_band%0d", band), band_pins() == band + 1,
                  $sformatf("band %0d", band_pins()));
            below = 1'b0;
          end
        end
        expect_state("failed_after_band2", STATE_FAILED, 20);
        clocks(3);
        check("failed_pump_held", pump_hold && !pump_preset && !gate && !run);
        host_read(2'd2, value);
        check("status_failed", value[1] && !value[0], $sformatf("status %b", value));
        check("status_band2", value[4:3] == 2'd2, $sformatf("status %b", value));
        below = 1'b0;
        host_write(2'd3, 8'd1);
        expect_state("restart_from_failed", STATE_PRESET, 30);
        clocks(3);
        check("restart_band_from_register", band_pins() == 0);
      end

      // above in every band, down to failed in band 0
      else if (name == "search_down_to_failed") begin
        host_write(2'd1, 8'd2);
        host_write(2'd3, 8'd1);
        expect_state("preset_band2", STATE_PRESET, 30);
        clocks(3);
        check("start_band2", band_pins() == 2, $sformatf("band %0d", band_pins()));
        for (int band = 2; band >= 0; band--) begin
          expect_state($sformatf("track_band%0d", band), STATE_TRACK, 20);
          above = 1'b1;
          if (band > 0) begin
            expect_state($sformatf("preset_after_above_band%0d", band), STATE_PRESET, 20);
            clocks(3);
            check($sformatf("band_after_above_band%0d", band), band_pins() == band - 1);
            above = 1'b0;
          end
        end
        expect_state("failed_after_band0", STATE_FAILED, 20);
        above = 1'b0;
      end

      // window flags ignored for two clocks, and a single sample decides nothing
      else if (name == "window_filter") begin
        expect_state("preset", STATE_PRESET, 30);
        below = 1'b1;
        wait_state(STATE_TRACK, 10, reached);
        below = 1'b0;
        clocks(4);
        above = 1'b1;
        clocks(1);
        above = 1'b0;
        clocks(1);
        below = 1'b1;
        clocks(1);
        below = 1'b0;
        clocks(4);
        check("single_samples_ignored", dut.state == STATE_TRACK && band_pins() == 0,
              $sformatf("state %s band %0d", state_name(dut.state), band_pins()));
      end

      else if (name == "override_each_way") begin
        host_write(2'd1, 8'h05);
        host_write(2'd3, 8'd1);
        expect_state("track_band1", STATE_TRACK, 40);
        check("override_band1", band_pins() == 1);
        below = 1'b1;
        expect_state("failed_on_below", STATE_FAILED, 20);
        below = 1'b0;
        host_write(2'd3, 8'd1);
        expect_state("track_again", STATE_TRACK, 40);
        above = 1'b1;
        expect_state("failed_on_above", STATE_FAILED, 20);
        above = 1'b0;
        host_write(2'd3, 8'd1);
        expect_state("check_again", STATE_CHECK, 60);
        odd_taps(4'b1010, 1'b0, 1'b0);
        expect_state("failed_on_harmonic", STATE_FAILED, 20);
      end

      // every decoded pattern and the band it presets
      else if (name == "patterns") begin
        host_write(2'd1, 8'h02);
        host_write(2'd3, 8'd1);
        expect_state("check_band2", STATE_CHECK, 60);
        odd_taps(4'b1010, 1'b1, 1'b1);
        expect_state("two_periods_preset", STATE_PRESET, 10);
        clocks(3);
        check("two_periods_band_lower", band_pins() == 1);
        odd_taps(4'b1100, 1'b1, 1'b0);
        expect_state("three_periods_check", STATE_CHECK, 60);
        expect_state("three_periods_preset", STATE_PRESET, 10);
        clocks(3);
        check("three_periods_band_lower", band_pins() == 0);
        odd_taps(4'b0000, 1'b0, 1'b0);
        expect_state("stuck_check", STATE_CHECK, 60);
        expect_state("stuck_preset", STATE_PRESET, 10);
        clocks(3);
        check("stuck_same_band", band_pins() == 0);
        host_read(2'd2, value);
        check("restarts_counted", value[7:5] == 3'd3, $sformatf("status %b", value));
        odd_taps(4'b1100, 1'b1, 1'b1);
        expect_state("fourth_restart_check", STATE_CHECK, 60);
        expect_state("fourth_restart_failed", STATE_FAILED, 10);
      end

      // taps that never agree four times in a row time out in 32 clocks
      else if (name == "check_timeout") begin
        expect_state("check", STATE_CHECK, 60);
        for (int i = 0; i < 40 && dut.state == STATE_CHECK; i++) begin
          odd_taps(i[0] ? 4'b1100 : 4'b0110, 1'b0, 1'b1);
          @(posedge clock);
          #1;
        end
        check("timeout_preset", dut.state == STATE_PRESET, $sformatf("state %s", state_name(dut.state)));
        odd_taps(4'b1111, 1'b0, 1'b0);
      end

      // lock, duty settling, then loss of lock by pattern and by window
      else if (name == "lock_and_loss") begin
        reach_lock("first");
        check("duty_before_run", !run && !sense_spine, "run before settling");
        check("duty_preset_released", !duty_preset, "integrator still preset in locked");
        clocks(3);
        check("duty_enabled", duty_enable && !run);
        clocks(61);
        check("run_not_before_64", !run && !sense_spine);
        clocks(1);
        check("run_after_64", run && !sense_spine && !select_reference && select_reset_b);
        clocks(2);
        check("sense_two_after_run", run && sense_spine);
        odd_taps(4'b1010, 1'b0, 1'b0);
        clocks(1);
        lock_taps;
        clocks(6);
        check("one_wrong_sample_kept", dut.state == STATE_LOCKED && run);
        odd_taps(4'b1010, 1'b0, 1'b0);
        clocks(2);
        lock_taps;
        expect_state("two_wrong_samples_track", STATE_TRACK, 10);
        clocks(1);
        check("run_dropped", !run && !sense_spine && duty_enable);
        clocks(2);
        check("duty_dropped_two_later", !duty_enable);
        reach_lock("second");
        clocks(70);
        above = 1'b1;
        expect_state("window_flag_track", STATE_TRACK, 10);
        clocks(2);
        check("run_dropped_window", !run && !sense_spine);
        above = 1'b0;
      end

      // four restarts from the track watchdog fail the search
      else if (name == "watchdog") begin
        expect_state("track", STATE_TRACK, 30);
        below = 1'b1;
        above = 1'b0;
        for (int i = 0; i < 400 && dut.state != STATE_FAILED; i++) begin
          // alternate flags so the window never holds and no flag comes twice
          below = i[0];
          above = !i[0];
          @(posedge clock);
          #1;
        end
        in_window;
        check("watchdog_failed", dut.state == STATE_FAILED, $sformatf("state %s", state_name(dut.state)));
        host_read(2'd2, value);
        check("watchdog_restarts", value[7:5] == 3'd4, $sformatf("status %b", value));
      end

      // register writes and reads in every state
      else if (name == "registers_every_state") begin
        logic [2:0] seen;
        seen = 3'd7;
        watch_writes = 1'b1;
        for (int i = 0; i < 3000 && written != 6'h3f; i++) begin
          @(posedge clock);
          #1;
          if (dut.state != seen) begin
            seen = dut.state;
            // a check of four agreeing samples is too short for a write, so it is stretched
            if (seen == STATE_CHECK) begin
              fork
                disagreeing_taps(8);
              join_none
            end
            if (!written[seen])
              host_write(2'd0, 8'h03);
            if (seen == STATE_LOCKED || seen == STATE_FAILED) begin
              host_read(2'd2, value);
              check($sformatf("status_in_%s", state_name(seen)),
                    value[0] == (seen == STATE_LOCKED) && value[1] == (seen == STATE_FAILED)
                    && value[4:3] == 2'd0, $sformatf("read %b", value));
            end
            if (seen == STATE_LOCKED) begin
              host_write(2'd1, 8'h04);
              below = 1'b1;
            end
          end
          if (dut.state == STATE_TRACK && !below) begin
            in_window;
            lock_taps;
          end
        end
        for (int state = 0; state < 6; state++)
          check($sformatf("write_in_%s", state_name(state)), written[state]);
        host_read(2'd0, value);
        check("mode_kept", value == 8'h03, $sformatf("read %h", value));
        host_read(2'd1, value);
        check("band_register_kept", value == 8'h04, $sformatf("read %h", value));
        below = 1'b0;
      end

      // control leaving the window during check sends the search back to track
      else if (name == "check_window_exit") begin
        expect_state("check", STATE_CHECK, 60);
        // taps that never agree keep the check undecided
        fork
          disagreeing_taps(12);
        join_none
        clocks(2);
        above = 1'b1;
        expect_state("check_left_on_above", STATE_TRACK, 8);
        above = 1'b0;
        check("check_left_same_band", band_pins() == 0, $sformatf("band %0d", band_pins()));
        host_read(2'd2, value);
        check("check_left_no_restart", value[7:5] == 3'd0, $sformatf("status %b", value));
      end

      else
        check("known_case", 1'b0, name);

    clocks(4);
    failures += assertions.failures;
    if (checks == 0)
      failures++;
    if (failures == 0)
      $display("case %s: pass", name);
    else
      $display("case %s: FAIL %0d", name, failures);
    $finish;
  end

  // bound on simulated time
  initial begin
    #200000;
    $display("case %s: FAIL simulated time ran out", name);
    $finish;
  end

endmodule
