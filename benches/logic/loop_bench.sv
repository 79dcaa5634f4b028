`timescale 1ns/1fs

import toucan_pkg::*;

module loop_bench #(
  parameter integer forced_presets = 0,
  parameter integer forced_band = 0,
  parameter real    forced_preset_offset = 0.0,
  parameter integer stuck_attempts = 0
);

  logic       reference = 1'b0;
  logic       reset_b;
  logic       request = 1'b0;
  logic       write = 1'b0;
  logic [1:0] address = '0;
  logic [7:0] write_data = '0;
  wire        acknowledge;
  wire  [7:0] read_data;
  wire        spine;
  wire        locked;
  wire        reference_lost;

  string name;
  int    failures = 0;
  int    checks = 0;

  toucan_model #(
    .forced_presets(forced_presets), .forced_band(forced_band),
    .forced_preset_offset(forced_preset_offset), .stuck_attempts(stuck_attempts)
  ) model (
    .reference, .reset_b, .request, .write, .address, .write_data, .acknowledge, .read_data,
    .spine, .locked, .reference_lost
  );

  toucan_logic_checker assertions (
    .clock(model.logic_clock), .lost(model.lost), .enable(model.enable), .gate(model.gate),
    .band1(model.band1), .band2(model.band2), .pfd_enable(model.pfd_enable),
    .pfd_clear(model.pfd_clear), .pump_hold(model.pump_hold), .pump_preset(model.pump_preset),
    .duty_enable(model.duty_enable), .duty_preset(model.duty_preset), .double(model.double), .sense_spine(model.sense_spine),
    .select_reference(model.select_reference), .run(model.run),
    .select_reset_b(model.select_reset_b), .locked(model.locked),
    .reference_lost(model.reference_lost)
  );

  task automatic check(input string what, input bit good, input string detail = "");
    checks++;
    if (good) begin
      $display("check %s: pass %s", what, detail);
    end else begin
      failures++;
      $display("check %s: FAIL %s", what, detail);
    end
  endtask

  function automatic string state_name(input logic [2:0] code);
    state_t named;
    named = state_t'(code);
    return named.name();
  endfunction

  function automatic int band_in_use;
    return model.band2 ? 2 : (model.band1 ? 1 : 0);
  endfunction

  // reference with a settable period and duty, and a stop
  real period_ns = 5.0;
  real duty = 0.5;
  bit  reference_on = 1'b1;

  // a reference that stops in a high phase is held there by a force
  task automatic stop_reference_high(input real into_ns);
    @(posedge reference);
    #(into_ns);
    force reference = 1'b1;
    reference_on = 1'b0;
  endtask

  task automatic restart_reference;
    release reference;
    reference = 1'b0;
    reference_on = 1'b1;
  endtask

  initial begin
    #2.5;
    forever begin
      if (reference_on) begin
        reference = 1'b1;
        #(period_ns * duty);
        reference = 1'b0;
        #(period_ns * (1.0 - duty));
      end else begin
        #1;
      end
    end
  end

  // host side of the four-phase port
  task automatic host_access(input bit is_write, input logic [1:0] where, input logic [7:0] data,
                             output logic [7:0] value);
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

  // spine phases, judged against 45% of the fastest doubled period of the case
  real runt_limit_ns = 0.45 * 2.5 / 2.0;
  real last_spine_edge = -1.0;
  int  runts = 0;

  always @(spine) begin
    if (last_spine_edge >= 0.0 && $realtime - last_spine_edge < runt_limit_ns) begin
      runts++;
      if (spine)
        $display("assertion no_runt: FAIL at %0.3f ns: low phase of %0.3f ns", $realtime,
                 $realtime - last_spine_edge);
      else
        $display("assertion no_runt: FAIL at %0.3f ns: high phase of %0.3f ns", $realtime,
                 $realtime - last_spine_edge);
    end
    last_spine_edge = $realtime;
  end

  // once run has been low for four reference periods, the spine must not move until run rises
  real run_fell_at = 0.0;
  int  held_edges = 0;

  always @(negedge model.run)
    run_fell_at = $realtime;

  always @(spine)
    if (assertions.armed && model.run !== 1'b1 && $realtime - run_fell_at > 4.0 * period_ns) begin
      held_edges++;
      $display("assertion spine_held: FAIL at %0.3f ns: spine moved %0.3f ns after run fell",
               $realtime, $realtime - run_fell_at);
    end

  // state changes, with +trace
  bit trace = 1'b0;

  initial trace = $test$plusargs("trace");

  always @(model.logic_top.state)
    if (trace)
      $display("state %0.1f ns %s band %0d control %0.4f samples %b", $realtime,
               state_name(model.logic_top.state), band_in_use(), model.control, model.sample);

  // band of every preset, in order
  int preset_bands[$];

  always @(posedge model.pump_preset) begin
    #1;
    preset_bands.push_back(band_in_use());
  end

  function automatic string preset_list;
    string text = "";
    foreach (preset_bands[i])
      text = {text, $sformatf("%0d", preset_bands[i])};
    return text;
  endfunction

  // every exit from track, check and locked other than forward, as cause@band
  string exits[$];

  always @(posedge model.logic_clock) begin : exit_causes
    logic [2:0] now, next;
    int band;
    now = model.logic_top.sequencer.state;
    next = model.logic_top.sequencer.state_next;
    band = model.logic_top.sequencer.band;
    if (now == STATE_TRACK && next != STATE_TRACK && next != STATE_CHECK) begin
      if (model.logic_top.sequencer.below_twice)
        exits.push_back($sformatf("below@%0d", band));
      else if (model.logic_top.sequencer.above_twice)
        exits.push_back($sformatf("above@%0d", band));
      else
        exits.push_back($sformatf("other@%0d", band));
    end
    if (now == STATE_CHECK && next == STATE_TRACK)
      exits.push_back($sformatf("window@%0d", band));
    else if (now == STATE_CHECK && next != STATE_CHECK && next != STATE_LOCKED)
      exits.push_back($sformatf("check@%0d", band));
  end

  function automatic string exit_list;
    string text = "";
    foreach (exits[i])
      text = {text, (i == 0) ? "" : " ", exits[i]};
    return text;
  endfunction

  // every check decision, as odd taps 1, 3, 5, 7 then taps 2 and 6
  string decisions[$];

  always @(posedge model.logic_clock)
    if (model.logic_top.check_decided === 1'b1)
      decisions.push_back($sformatf("%b%b%b%b_%b%b", model.logic_top.sample_sync[1],
                                    model.logic_top.sample_sync[3], model.logic_top.sample_sync[5],
                                    model.logic_top.sample_sync[7], model.logic_top.sample_sync[2],
                                    model.logic_top.sample_sync[6]));

  function automatic string decision_list;
    string text = "";
    foreach (decisions[i])
      text = {text, (i == 0) ? "" : " ", decisions[i]};
    return text;
  endfunction

  // line delay from tap 0 to tap 8 at the present control, as the model computes it
  function automatic real line_delay_ns;
    return model.line.line_delay_ns(model.control, {model.band2, model.band1});
  endfunction

  // first rise of locked and of run on the line's clock, from reset
  real locked_at = -1.0;
  real run_at = -1.0;

  always @(posedge locked)
    if (locked_at < 0.0)
      locked_at = $realtime;

  always @(posedge model.run)
    if (run_at < 0.0 && !model.select_reference)
      run_at = $realtime;

  task automatic wait_lock(input string what, input real limit_ns, output bit reached);
    real start;
    start = $realtime;
    reached = 1'b0;
    while (!reached && $realtime - start < limit_ns) begin
      #10;
      reached = (locked === 1'b1 && model.run === 1'b1);
    end
    check({what, "_locked"}, reached, $sformatf("after %0.0f ns", $realtime - start));
  endtask

  // spine period and duty over cycles, zero when the spine stops
  task automatic measure_spine(input int cycles, output real period, output real high_share);
    real first, rise, high_total;
    bit  stopped;
    period = 0.0;
    high_share = 0.0;
    high_total = 0.0;
    stopped = 1'b0;
    fork
      begin
        @(posedge spine);
        first = $realtime;
        for (int i = 0; i < cycles; i++) begin
          rise = $realtime;
          @(negedge spine);
          high_total += $realtime - rise;
          @(posedge spine);
        end
        period = ($realtime - first) / cycles;
        high_share = high_total / ($realtime - first);
      end
      begin
        #(cycles * 2.0 * period_ns + 200.0);
        stopped = 1'b1;
      end
    join_any
    disable fork;
    if (stopped) begin
      period = 0.0;
      high_share = 0.0;
    end
  endtask

  // lock quality: one period of line delay, the doubled or plain clock on the spine
  task automatic check_lock_quality(input string what, input bit doubled);
    real delay, period, high_share, expected;
    delay = line_delay_ns();
    check({what, "_one_period"}, delay > 0.95 * period_ns && delay < 1.05 * period_ns,
          $sformatf("line delay %0.3f ns, period %0.3f ns", delay, period_ns));
    measure_spine(32, period, high_share);
    expected = doubled ? period_ns / 2.0 : period_ns;
    check({what, "_spine_period"}, period > 0.99 * expected && period < 1.01 * expected,
          $sformatf("%0.4f ns, expected %0.4f ns", period, expected));
    check({what, "_spine_duty"}, high_share > 0.45 && high_share < 0.55,
          $sformatf("%0.1f%%", 100.0 * high_share));
  endtask

  task automatic check_status(input string what, input bit is_locked, input bit is_failed,
                              input int band, input int restarts_least);
    logic [7:0] value;
    host_read(2'd2, value);
    check({what, "_status"}, value[0] == is_locked && value[1] == is_failed
          && (band < 0 || value[4:3] == band) && value[7:5] >= restarts_least,
          $sformatf("locked %0d failed %0d lost %0d band %0d restarts %0d",
                    value[0], value[1], value[2], value[4:3], value[7:5]));
  endtask

  task automatic start(input real period, input real share);
    period_ns = period;
    duty = share;
    runt_limit_ns = 0.45 * period / 2.0;
    reset_b = 1'bx;
    #1 reset_b = 1'b0;
    #19 reset_b = 1'b1;
    assertions.armed = 1'b1;
  endtask

  task automatic expect_failed(input string what, input real limit_ns);
    real begun;
    begun = $realtime;
    wait_for_state(STATE_FAILED, limit_ns);
    check({what, "_failed"}, model.logic_top.state == STATE_FAILED,
          $sformatf("state %s after %0.0f ns", state_name(model.logic_top.state),
                    $realtime - begun));
    repeat (4) @(posedge model.logic_clock);
    #1;
    check({what, "_pump_held"}, model.pump_hold && !model.pump_preset && !model.gate
          && !model.run && !locked);
  endtask

  task automatic wait_for_state(input state_t target, input real limit_ns);
    real begun;
    begun = $realtime;
    while (model.logic_top.state != target && $realtime - begun < limit_ns)
      #5;
  endtask

  task automatic lock_case(input string what, input real period, input real share);
    bit reached;
    start(period, share);
    wait_lock(what, 6000.0, reached);
    if (reached) begin
      check_lock_quality(what, 1'b1);
      check_status(what, 1'b1, 1'b0, -1, 0);
    end
    $display("locked at %0.1f ns, run at %0.1f ns, presets in bands %s", locked_at - 20.0,
             run_at - 20.0, preset_list());
  endtask

  // the host starts the search again in a chosen band
  task automatic restart_in(input int band, input bit override);
    host_write(2'd1, {5'd0, override, 2'(band)});
    host_write(2'd3, 8'd1);
  endtask

  task automatic set_mode(input logic [1:0] mode);
    host_write(2'd0, {6'd0, mode});
  endtask

  // spine checks for a mode once it has settled
  task automatic check_mode(input string what, input logic [1:0] mode);
    real period, high_share;
    bit  reached;
    case (mode)
      2'b00: begin
        #500;
        measure_spine(4, period, high_share);
        check({what, "_spine_stopped"}, period == 0.0 && spine === 1'b0 && !model.enable);
      end
      2'b01: begin
        #200;
        measure_spine(16, period, high_share);
        check({what, "_reference_on_spine"}, period > 0.99 * period_ns && period < 1.01 * period_ns
              && model.select_reference, $sformatf("%0.4f ns", period));
      end
      default: begin
        wait_lock(what, 6000.0, reached);
        if (reached)
          check_lock_quality(what, mode == 2'b11);
      end
    endcase
  endtask

  // the spine must not toggle from a loss until run rises again
  int spine_edges_while_stopped = 0;
  bit watching_stop = 1'b0;

  always @(posedge spine)
    if (watching_stop && model.run !== 1'b1)
      spine_edges_while_stopped++;

  // reference stopped and returned
  task automatic lose_reference(input string what, input real gap_ns);
    real width, stopped_at, begun;
    int  band;
    bit  cleared_in_reset;
    bit  reached;
    band = band_in_use();
    @(negedge reference);
    reference_on = 1'b0;
    stopped_at = $realtime;
    watching_stop = 1'b1;

    // the integrator runs on until the detector trips, and is held from then on
    fork
      begin
        wait (model.lost === 1'b1);
        #1 width = model.duty.width_ns;
      end
    join_none
    #60;
    check({what, "_flag_raised"}, reference_lost && model.lost && !locked
          && !model.duty_enable && model.pump_hold && model.pfd_clear && !model.run);
    #(gap_ns - 60.0);
    $display("reference returned after %0.1f ns", $realtime - stopped_at);
    check({what, "_integrator_held"}, model.duty.width_ns == width,
          $sformatf("width %0.4f ns to %0.4f ns", width, model.duty.width_ns));
    check({what, "_flag_latched"}, model.lost && reference_lost);
    reference_on = 1'b1;
    begun = $realtime;
    while (model.lost === 1'b1 && $realtime - begun < 2000.0)
      @(model.lost or model.refloss_clear);
    cleared_in_reset = (model.lost === 1'b0 && model.refloss_clear === 1'b1
                        && model.logic_top.state == STATE_RESET);
    check({what, "_flag_cleared_in_reset"}, cleared_in_reset,
          $sformatf("state %s", state_name(model.logic_top.state)));
    wait_lock(what, 8000.0, reached);
    watching_stop = 1'b0;
    check({what, "_spine_low_until_run"}, spine_edges_while_stopped == 0,
          $sformatf("%0d edges", spine_edges_while_stopped));
    check({what, "_band_kept"}, preset_bands[preset_bands.size() - 1] == band,
          $sformatf("band %0d, presets %s", band, preset_list()));
    if (reached)
      check_lock_quality(what, 1'b1);
    check({what, "_pin_cleared"}, !reference_lost);
  endtask

  bit    reached;
  logic  [7:0] value;
  string harmonic;
  string expected_pattern;
  bit    in_band;

  initial begin
    if (!$value$plusargs("case=%s", name)) begin
      $display("case none: FAIL no +case given");
      $finish;
    end
    $display("case %s: start", name);

    // locks across the range and the duty range of the reference
    if (name == "lock_160")
      lock_case("lock_160", 6.25, 0.5);
    else if (name == "lock_200")
      lock_case("lock_200", 5.0, 0.5);
    else if (name == "lock_240")
      lock_case("lock_240", 1000.0 / 240.0, 0.5);
    else if (name == "duty_40_at_240")
      lock_case("duty_40", 1000.0 / 240.0, 0.4);
    else if (name == "duty_60_at_240")
      lock_case("duty_60", 1000.0 / 240.0, 0.6);
    else if (name == "duty_40_at_160")
      lock_case("duty_40", 6.25, 0.4);
    else if (name == "duty_60_at_160")
      lock_case("duty_60", 6.25, 0.6);

    // The whole range of frequency and duty. Between points the logic waits in standby while the
    // reference changes, and a restart sends the search back to band 0.
    else if (name == "lock_range") begin
      start(6.25, 0.4);
      for (int mhz = 160; mhz <= 240; mhz += 20)
        for (int percent = 40; percent <= 60; percent += 10) begin
          set_mode(2'b00);
          #500;
          period_ns = 1000.0 / mhz;
          duty = percent / 100.0;
          runt_limit_ns = 0.45 * (1000.0 / 240.0) / 2.0;
          #200;
          restart_in(0, 1'b0);
          set_mode(2'b11);
          wait_lock($sformatf("lock_%0d_%0d", mhz, percent), 8000.0, reached);
          if (reached)
            check_lock_quality($sformatf("lock_%0d_%0d", mhz, percent), 1'b1);
        end
    end

    // The model moves the first preset in band 2 down by the bench's offset, so after the first
    // lock a restart in band 2 starts the line beyond two (or three) periods.
    else if (name == "harmonic_two_periods" || name == "harmonic_three_periods") begin
      if (name == "harmonic_two_periods")
        lock_case("first", 5.0, 0.5);
      else
        lock_case("first", 1000.0 / 240.0, 0.5);
      restart_in(2, 1'b0);
      wait_lock("after_harmonic", 8000.0, reached);
      check("harmonic_band_lower", preset_list() == "021" && exit_list() == "check@2",
            $sformatf("presets %s, exits %s", preset_list(), exit_list()));
      // taps 2 and 6 sit on their edge at two periods and are not compared
      harmonic = "";
      if (decisions.size() == 3)
        harmonic = decisions[1];
      if (name == "harmonic_two_periods") begin
        expected_pattern = "1010";
        harmonic = harmonic.substr(0, 3);
      end else
        expected_pattern = "1100_10";
      check("harmonic_pattern", harmonic == expected_pattern,
            $sformatf("decisions %s", decision_list()));
      check_status("after_harmonic", 1'b1, 1'b0, 1, 1);
      if (reached)
        check_lock_quality("after_harmonic", 1'b1);
    end

    // The model's line passes no edge through the first four openings of the gate, so the
    // taps stay constant and the check restarts in band 0 until the fourth restart fails.
    else if (name == "stuck_line") begin
      start(5.0, 0.5);
      expect_failed("stuck", 10000.0);
      check("stuck_restarts_in_band", exit_list() == "check@0 check@0 check@0 check@0",
            $sformatf("exits %s, decisions %s", exit_list(), decision_list()));
      check("stuck_never_locked", locked_at < 0.0);
      check_status("stuck", 1'b0, 1'b1, -1, 4);
    end

    // A line broken after stage 3, forced by the bench, never locks. The model's pump moves only
    // on detector edges, so it holds control and the check restarts in band 0 until failed.
    else if (name == "broken_line") begin
      start(5.0, 0.5);
      #5;
      force model.line.node[3] = 1'b0;
      expect_failed("broken", 10000.0);
      in_band = exits.size() > 0;
      foreach (exits[i])
        if (exits[i].substr(exits[i].len() - 2, exits[i].len() - 1) != "@0")
          in_band = 1'b0;
      check("broken_stays_in_band", in_band,
            $sformatf("exits %s, decisions %s", exit_list(), decision_list()));
      check("broken_never_locked", locked_at < 0.0);
      check_status("broken", 1'b0, 1'b1, -1, 0);
      release model.line.node[3];
    end

    // below in every band, ending in failed
    else if (name == "search_below_every_band") begin
      start(20.0, 0.5);
      expect_failed("below", 20000.0);
      check("below_every_band", exit_list() == "below@0 below@1 below@2",
            $sformatf("exits %s", exit_list()));
      check_status("below", 1'b0, 1'b1, 2, 0);
    end

    // above in band 0 at 400 MHz ends in failed, above in bands 2 and 1 at 330 MHz steps down
    else if (name == "search_above_every_band") begin
      start(2.5, 0.5);
      expect_failed("above_band0", 10000.0);
      // control runs out of the window during check, which goes back to track, not to locked
      check("above_band0", exit_list() == "window@0 above@0" && locked_at < 0.0,
            $sformatf("exits %s", exit_list()));
      check_status("above_band0", 1'b0, 1'b1, 0, 0);
      period_ns = 1000.0 / 330.0;
      exits.delete();
      restart_in(2, 1'b0);
      wait_lock("band0_at_330", 8000.0, reached);
      check("above_bands_2_and_1", exit_list() == "above@2 above@1",
            $sformatf("exits %s", exit_list()));
      check_status("band0_at_330", 1'b1, 1'b0, 0, 0);
    end

    // with the override a band change fails the search
    else if (name == "override_failed") begin
      lock_case("first", 1000.0 / 240.0, 0.5);
      restart_in(2, 1'b1);
      expect_failed("override", 10000.0);
      check_status("override", 1'b0, 1'b1, 2, 0);
      restart_in(2, 1'b0);
      wait_lock("released", 8000.0, reached);
      check("released_searched_down", preset_bands.size() >= 3
            && preset_bands[preset_bands.size() - 1] < 2, $sformatf("presets %s", preset_list()));
    end

    // reference lost while locked, for 1 us and for 100 ns
    else if (name == "reference_lost_1us" || name == "reference_lost_100ns") begin
      lock_case("first", 5.0, 0.5);
      if (name == "reference_lost_1us")
        lose_reference("lost", 1000.0);
      else
        lose_reference("lost", 100.0);
    end

    // every mode change in both directions
    else if (name == "mode_changes") begin
      static logic [1:0] order [13] = '{2'b11, 2'b10, 2'b01, 2'b00, 2'b11, 2'b01, 2'b10, 2'b00,
                                 2'b10, 2'b11, 2'b00, 2'b01, 2'b11};
      lock_case("first", 5.0, 0.5);
      for (int i = 1; i < 13; i++) begin
        set_mode(order[i]);
        check_mode($sformatf("mode_%0d_to_%0d", order[i - 1], order[i]), order[i]);
      end
    end

    // a band kept from 160 MHz through standby, and the reference raised to 240 MHz
    else if (name == "standby_reentry") begin
      static int kept;
      lock_case("first", 6.25, 0.5);
      restart_in(2, 1'b0);
      wait_lock("band2_at_160", 8000.0, reached);
      kept = band_in_use();
      check("kept_band_2", kept == 2, $sformatf("band %0d", kept));
      set_mode(2'b00);
      #1000;
      check("standby_stopped", !model.enable && !model.run && spine === 1'b0);
      period_ns = 1000.0 / 240.0;
      runt_limit_ns = 0.45 * period_ns / 2.0;
      #500;
      set_mode(2'b11);
      wait_for_state(STATE_PRESET, 2000.0);
      check("reentry_band_kept", band_in_use() == kept, $sformatf("band %0d", band_in_use()));
      wait_lock("reentry", 8000.0, reached);
      if (reached)
        check_lock_quality("reentry", 1'b1);
      $display("presets %s", preset_list());
    end

    // Random host traffic with a fixed seed: mode, band and restart writes at random moments,
    // judged by the checker and the runt monitor, then a clean restart that must lock.
    else if (name == "random_host") begin
      static integer seed = 7;
      int action, wait_ns;
      lock_case("first", 5.0, 0.5);
      for (int i = 0; i < 60; i++) begin
        wait_ns = 50 + ($random(seed) & 1023);
        #(wait_ns);
        action = $random(seed) & 7;
        case (action)
          0, 1, 2: set_mode(2'($random(seed)));
          3:       host_write(2'd1, {5'd0, 1'b0, 2'($random(seed) % 3)});
          4:       host_write(2'd3, 8'd1);
          5:       host_read(2'd2, value);
          default: set_mode(2'b11);
        endcase
      end
      set_mode(2'b11);
      restart_in(0, 1'b0);
      wait_lock("after_traffic", 8000.0, reached);
      if (reached)
        check_lock_quality("after_traffic", 1'b1);
    end

    // times one to bypass and back, with the reference on the spine in between
    else if (name == "times_one_bypass_and_back") begin
      lock_case("first", 5.0, 0.5);
      set_mode(2'b10);
      check_mode("to_times_one", 2'b10);
      set_mode(2'b01);
      check_mode("to_bypass", 2'b01);
      set_mode(2'b10);
      check_mode("back_to_times_one", 2'b10);
    end

    // In bypass at 160 MHz with a 60% reference, the reference stops 1 ns into a high phase for
    // 1 us. The spine must go low once the loss is flagged, stay low until the logic has gone
    // through reset, and then follow the reference again.
    else if (name == "bypass_reference_lost") begin
      lock_case("first", 6.25, 0.6);
      set_mode(2'b01);
      check_mode("bypass", 2'b01);
      stop_reference_high(1.0);
      #100;
      check("lost_spine_low", spine === 1'b0 && model.lost && !model.run,
            $sformatf("spine %b lost %b run %b", spine, model.lost, model.run));
      #900;
      restart_reference;
      #100;
      check("returned_spine_low", spine === 1'b0, $sformatf("spine %b", spine));
      wait_for_state(STATE_PRESET, 2000.0);
      check_mode("bypass_after_loss", 2'b01);
    end

    // a restart written in bypass takes the spine low through reset and gives the reference back
    else if (name == "restart_in_bypass") begin
      lock_case("first", 5.0, 0.5);
      set_mode(2'b01);
      check_mode("bypass", 2'b01);
      restart_in(0, 1'b0);
      wait_for_state(STATE_RESET, 200.0);
      #200;
      check("restart_spine_low", spine === 1'b0 && !model.run,
            $sformatf("spine %b run %b", spine, model.run));
      wait_for_state(STATE_PRESET, 2000.0);
      check_mode("bypass_after_restart", 2'b01);
      wait_for_state(STATE_LOCKED, 8000.0);
      check("relocked_in_bypass", model.logic_top.state == STATE_LOCKED,
            $sformatf("state %s", state_name(model.logic_top.state)));
      set_mode(2'b11);
      check_mode("times_two_after_bypass", 2'b11);
    end

    else
      check("known_case", 1'b0, name);

    #100;
    failures += assertions.failures + runts + held_edges;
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
    #100000;
    $display("case %s: FAIL simulated time ran out", name);
    $finish;
  end

endmodule
