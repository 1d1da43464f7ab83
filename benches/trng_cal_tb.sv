`timescale 1ns / 1ps

module trng_cal_tb;

  localparam real REF_PERIOD = 31.25;
  localparam int REF_PERIOD_PS = 31250;
  localparam int FIRST_EDGE_PS = 15625;

  // slow period T = scale (t0 + K / (14 + code)), 500 ns at code 14 and scale 1
  localparam real DELAY_PART = 30.0;
  localparam real RAMP_PART = 13160.0;

  // residual jitter with the mute high follows the 4.74 to 0.60 mV drop at sp - sn
  localparam real JITTER_FREE = 11.5;
  localparam real JITTER_MUTED = 1.5;

  localparam int HOLD = 0;
  localparam int MODEL = 1;
  localparam int DIRECT = 2;

  // a detected rise moves the outputs 3 edges after the last edge before it
  localparam int RISE_LATENCY = 3;
  localparam int SYNC_LATENCY = 3;
  localparam int DROP_EDGES = 36 + SYNC_LATENCY;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       slow;
  logic [4:0] trim;
  logic       ready;
  logic       mute;

  trng_cal dut (
    .clk(clk),
    .rst_n(rst_n),
    .slow(slow),
    .trim(trim),
    .ready(ready),
    .mute(mute)
  );

  always #(REF_PERIOD / 2.0) clk = ~clk;

  // failures
  int    failures = 0;
  int    unknown_outputs = 0;
  string case_name = "reset_slow_unknown";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s", case_name, what);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) fail(what);
  endtask

  // slow oscillator
  int     mode = HOLD;
  logic   slow_level = 1'b0;
  bit     slow_unknown = 1'b1;
  real    scale = 1.0;
  real    jitter_gain = 1.0;
  integer seed = 20251;
  real    progress = 0.0;
  real    goal = 1.0;

  int direct_periods[$];
  int direct_default = 16;
  int direct_cycle = 0;
  int direct_length = 16;

  assign slow = slow_unknown ? 1'bx : slow_level;

  function automatic real period_of(input logic [4:0] code);
    if (^code === 1'bx) return scale * (DELAY_PART + RAMP_PART / 30.0);
    return scale * (DELAY_PART + RAMP_PART / (14.0 + code));
  endfunction

  function automatic int ideal_code(input real case_scale);
    int  code;
    int  trial;
    real count;
    code = 16;
    for (trial = 16; trial > 0; trial = trial / 2) begin
      count = 2.0 * case_scale * (DELAY_PART + RAMP_PART / (14.0 + code)) / REF_PERIOD;
      if (count < 32.0) code = code & ~trial;
      code = code | (trial / 2);
    end
    return code;
  endfunction

  task automatic new_half;
    real sigma_ps;
    sigma_ps = jitter_gain * (mute === 1'b0 ? JITTER_FREE : JITTER_MUTED) * 1000.0 / $sqrt(2.0);
    progress = 0.0;
    goal = 1.0 + $dist_normal(seed, 0, $rtoi(sigma_ps)) / 1000.0 / (period_of(trim) / 2.0);
  endtask

  // The step is 1 ns and the edge is placed exactly inside it. An edge that would land on a
  // reference rising edge is moved by 1 ps, so the testbench's edge count never races the DUT.
  task automatic model_step;
    real    half;
    real    left;
    longint delay_ps;
    longint edge_ps;
    half = period_of(trim) / 2.0;
    left = (goal - progress) * half;
    if (left > 1.0) begin
      #1.0;
      progress = progress + 1.0 / half;
    end else begin
      if (left < 0.0) left = 0.0;
      delay_ps = longint'(left * 1000.0 + 0.5);
      edge_ps = longint'($realtime * 1000.0 + 0.5) + delay_ps;
      if ((edge_ps - FIRST_EDGE_PS) % REF_PERIOD_PS == 0) delay_ps = delay_ps + 1;
      #(delay_ps / 1000.0);
      slow_level = ~slow_level;
      new_half;
    end
  endtask

  // direct mode: rising edges at reference falling edges, periods in reference cycles
  task automatic direct_step;
    @(negedge clk);
    if (mode == DIRECT) begin
      if (direct_cycle == 0) begin
        direct_length = direct_periods.size() > 0 ? direct_periods.pop_front() : direct_default;
        slow_level = 1'b1;
      end else if (direct_cycle == direct_length / 2) begin
        slow_level = 1'b0;
      end
      direct_cycle = (direct_cycle + 1) % direct_length;
    end
  endtask

  task automatic push_window(input int count);
    direct_periods.push_back(count / 2);
    direct_periods.push_back(count - count / 2);
  endtask

  initial begin
    forever begin
      case (mode)
        MODEL:   model_step;
        DIRECT:  direct_step;
        default: #1.0;
      endcase
    end
  end

  // reference edges and slow edges
  int      tick = 0;
  int      release_tick = 0;
  int      rises_since_release = 0;
  realtime last_rise = 0.0;
  realtime previous_rise = 0.0;
  int      rise_ticks[$];
  realtime rise_times[$];

  always @(posedge rst_n) begin
    release_tick = tick;
    rises_since_release = 0;
  end

  always @(posedge slow) begin
    if (rst_n === 1'b1) begin
      previous_rise = last_rise;
      last_rise = $realtime;
      rises_since_release++;
      if (tick >= release_tick + 1) begin
        rise_ticks.push_back(tick);
        rise_times.push_back($realtime);
      end
    end
  end

  // reference search and ready
  logic [4:0] expect_trim;
  logic       expect_ready;
  logic       expect_mute;
  bit         window_open;
  int         window_edges;
  int         window_start;
  realtime    window_open_time;
  realtime    window_middle_time;
  bit         searching;
  int         trial;
  int         windows_closed;
  int         last_count;
  realtime    close_time;
  realtime    closed_open_time;
  realtime    closed_middle_time;
  bit         drop_high;
  realtime    drop_open_time;
  realtime    drop_middle_time;
  realtime    drop_close_time;

  task automatic reference_reset;
    expect_trim = 5'b10000;
    expect_ready = 1'b0;
    expect_mute = 1'b1;
    window_open = 1'b0;
    window_edges = 0;
    searching = 1'b1;
    trial = 16;
    windows_closed = 0;
    rise_ticks.delete();
    rise_times.delete();
  endtask

  initial reference_reset;

  always @(negedge rst_n) reference_reset;

  function automatic bit good(input int count);
    return count >= 30 && count <= 35;
  endfunction

  task automatic reference_edge;
    bit      rise;
    bit      passed;
    bit      was_ready;
    int      count;
    realtime rise_time;
    rise = 1'b0;
    if (rise_ticks.size() > 0 && rise_ticks[0] <= tick - RISE_LATENCY) begin
      if (rise_ticks[0] < tick - RISE_LATENCY) fail("reference lost a slow edge");
      rise = 1'b1;
      void'(rise_ticks.pop_front());
      rise_time = rise_times.pop_front();
    end
    was_ready = expect_ready;
    passed = window_open && (tick - window_start >= DROP_EDGES);

    if (rise && window_open && window_edges == 2) begin
      count = tick - RISE_LATENCY - window_start;
      if (count > 127) count = 127;
      if (searching) begin
        if (count < 32) expect_trim = expect_trim & ~trial[4:0];
        expect_trim = expect_trim | trial[5:1];
        searching = trial != 1;
        trial = trial / 2;
      end else begin
        expect_ready = good(count);
        if (good(count)) expect_mute = 1'b0;
      end
      last_count = count;
      close_time = rise_time;
      closed_open_time = window_open_time;
      closed_middle_time = window_middle_time;
      windows_closed++;
      window_start = tick - RISE_LATENCY;
      window_open_time = rise_time;
      window_edges = 1;
    end else if (rise && window_open) begin
      window_edges = 2;
      window_middle_time = rise_time;
    end else if (rise) begin
      window_open = 1'b1;
      window_start = tick - RISE_LATENCY;
      window_open_time = rise_time;
      window_edges = 1;
    end

    if (passed) expect_ready = 1'b0;
    if (was_ready && !expect_ready) begin
      drop_high = passed;
      if (passed && window_edges == 1 && rise && windows_closed > 0) begin
        drop_open_time = closed_open_time;
        drop_middle_time = closed_middle_time;
      end else if (passed) begin
        drop_open_time = window_open_time;
        drop_middle_time = window_edges == 2 ? window_middle_time : 1.0e12;
      end else begin
        drop_open_time = closed_open_time;
        drop_middle_time = closed_middle_time;
        drop_close_time = close_time;
      end
    end
  endtask

  always @(posedge clk) begin
    tick = tick + 1;
    if (rst_n !== 1'b1) reference_reset;
    else reference_edge;
  end

  // output checks against the reference, one report per case and signal
  bit trim_reported;
  bit ready_reported;
  bit mute_reported;
  bit order_reported;
  bit ready_seen;

  always @(negedge clk) begin
    if (trim !== expect_trim && !trim_reported) begin
      trim_reported = 1'b1;
      fail($sformatf("trim %b at %t where the reference search gives %b", trim, $time, expect_trim));
    end
    if (ready !== expect_ready && !ready_reported) begin
      ready_reported = 1'b1;
      fail($sformatf("ready %b at %t where the reference gives %b", ready, $time, expect_ready));
    end
    if (mute !== expect_mute && !mute_reported) begin
      mute_reported = 1'b1;
      fail($sformatf("mute %b at %t where the reference gives %b", mute, $time, expect_mute));
    end

    // mute from reset until ready, then low until the next reset
    if (rst_n !== 1'b1) ready_seen = 1'b0;
    else if (ready === 1'b1) ready_seen = 1'b1;
    if (mute !== !ready_seen && !order_reported) begin
      order_reported = 1'b1;
      fail($sformatf("mute %b at %t, %s", mute, $time,
                     ready_seen ? "after ready first rose" : "before ready first rose"));
    end
  end

  // unknown outputs from the first reference edge on
  bit sampling = 1'b0;

  always @(posedge clk) sampling <= 1'b1;

  always @(clk) begin
    #0.1;
    if (sampling) begin
      if (^trim === 1'bx) unknown_outputs++;
      if (^ready === 1'bx) unknown_outputs++;
      if (^mute === 1'bx) unknown_outputs++;
    end
  end

  // ready transitions against the contract
  real rise_latency_min = 1.0e9, rise_latency_max = 0.0;
  real low_drop_min = 1.0e9, low_drop_max = 0.0;
  real high_drop_min = 1.0e9, high_drop_max = 0.0;
  real late_drop_min = 1.0e9, late_drop_max = 0.0;
  int  settle_edges = 0;
  int  drops = 0;

  always @(posedge ready) begin
    real latency;
    if (rst_n === 1'b1 && ready === 1'b1) begin
      latency = ($realtime - close_time) / REF_PERIOD;
      settle_edges = rises_since_release;
      if (!good(last_count) || latency <= 0.0 || latency > SYNC_LATENCY)
        fail($sformatf("ready rose %.2f cycles after a window of %0d counts closed", latency, last_count));
      if (latency < rise_latency_min) rise_latency_min = latency;
      if (latency > rise_latency_max) rise_latency_max = latency;
    end
  end

  always @(negedge ready) begin
    real latency;
    realtime discarded;
    if (rst_n === 1'b1 && ready === 1'b0) begin
      drops++;

      // bits of the two rising edges before the fall and all later ones are discarded
      discarded = previous_rise;
      if (drop_middle_time < discarded)
        fail($sformatf("ready fell at %t and keeps the bit of the bad window's middle edge", $time));
      if (drop_high) begin
        latency = ($realtime - drop_open_time) / REF_PERIOD;
        if (latency > DROP_EDGES)
          fail($sformatf("ready fell %.2f cycles after the opening edge of a long window", latency));
        if (latency < high_drop_min) high_drop_min = latency;
        if (latency > high_drop_max) high_drop_max = latency;
        if (last_rise > drop_middle_time) begin
          latency = ($realtime - last_rise) / REF_PERIOD;
          if (latency < late_drop_min) late_drop_min = latency;
          if (latency > late_drop_max) late_drop_max = latency;
        end
      end else begin
        latency = ($realtime - drop_close_time) / REF_PERIOD;
        if (latency <= 0.0 || latency > SYNC_LATENCY)
          fail($sformatf("ready fell %.2f cycles after a short window closed", latency));
        if (latency < low_drop_min) low_drop_min = latency;
        if (latency > low_drop_max) low_drop_max = latency;
      end
    end
  end

  // case control
  task automatic begin_case(input string name);
    case_name = name;
    trim_reported = 1'b0;
    ready_reported = 1'b0;
    mute_reported = 1'b0;
    order_reported = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic assert_reset(input bit unknown);
    @(negedge clk);
    #5.0;
    rst_n = 1'b0;
    slow_unknown = unknown;
    cycles(8);
  endtask

  task automatic release_reset;
    slow_unknown = 1'b0;
    @(negedge clk);
    #5.0;
    rst_n = 1'b1;
  endtask

  task automatic start_model(input real case_scale);
    mode = HOLD;
    scale = case_scale;
    slow_level = 1'b0;
    progress = 0.0;
    goal = 1.0;
    mode = MODEL;
  endtask

  task automatic start_direct(input int period);
    direct_default = period;
    direct_cycle = 0;
    mode = DIRECT;
  endtask

  task automatic stop_direct;
    mode = HOLD;
    slow_level = 1'b0;
    direct_periods.delete();
  endtask

  // wait for ready, counted in reference cycles
  task automatic wait_ready(input int limit, output bit seen);
    int count;
    seen = 1'b0;
    for (count = 0; count < limit && !seen; count++) begin
      @(negedge clk);
      seen = ready === 1'b1;
    end
  endtask

  task automatic wait_windows(input int count, input int limit);
    int waited;
    for (waited = 0; waited < limit && windows_closed < count; waited++) @(negedge clk);
    if (windows_closed < count) fail($sformatf("window %0d never closed", count));
    cycles(SYNC_LATENCY + 1);
  endtask

  // search from reset with the model
  task automatic search_case(input string name, input real case_scale, input int low, input int high,
                             output logic [4:0] final_code);
    bit seen;
    int ideal;
    int code;
    assert_reset(1'b0);
    begin_case(name);
    start_model(case_scale);
    cycles(20);
    release_reset;
    wait_ready(20000, seen);
    final_code = trim;
    code = int'(final_code);
    ideal = ideal_code(case_scale);
    check(seen, "ready never rose");
    check(seen && settle_edges <= 14, $sformatf("ready after %0d slow periods", settle_edges));
    check(ideal >= low && ideal <= high, $sformatf("scale %.4f gives the ideal code %0d", case_scale, ideal));
    check(final_code === expect_trim, $sformatf("final code %0d, reference %0d", final_code, expect_trim));
    check(code - ideal <= 1 && ideal - code <= 1, $sformatf("final code %0d, ideal %0d", code, ideal));
    $display("search %s: final code %0d, ideal %0d, ready after %0d slow periods", name, final_code, ideal,
             settle_edges);
    cycles(400);
  endtask

  // reset released inside a high or a low half of the slow clock
  task automatic release_case(input string name, input bit high, input real case_scale,
                              output logic [4:0] final_code, output logic [4:0] first_code);
    bit seen;
    int edges;
    int waited;
    assert_reset(1'b0);
    begin_case(name);
    start_model(case_scale);
    cycles(20);
    if (high) @(posedge slow);
    else @(negedge slow);
    #(period_of(trim) / 4.0);
    rst_n = 1'b1;
    check(slow === high, "slow level at release");
    for (waited = 0; waited < 4000 && trim === 5'b10000; waited++) @(negedge clk);
    edges = rises_since_release;
    first_code = trim;
    check(edges == 3, $sformatf("first decision after %0d rising edges", edges));
    wait_ready(20000, seen);
    final_code = trim;
    check(seen && settle_edges <= 14, $sformatf("ready after %0d slow periods", settle_edges));
    cycles(100);
  endtask

  task automatic direct_release_case(input string name, input bit high, output logic [4:0] final_code);
    bit seen;
    assert_reset(1'b0);
    begin_case(name);
    mode = HOLD;
    slow_level = high;
    release_reset;
    cycles(4);
    slow_level = 1'b0;
    cycles(4);
    push_window(34);
    push_window(30);
    push_window(33);
    push_window(29);
    push_window(32);
    push_window(32);
    start_direct(16);
    wait_ready(2000, seen);
    final_code = trim;
    check(seen, "ready never rose");
    check(final_code === 5'd21, $sformatf("final code %0d, hand-worked 21", final_code));
    stop_direct;
  endtask

  // stop the model clock after ready, after an opening or a middle edge
  task automatic stop_case(input string name, input int middle);
    bit seen;
    assert_reset(1'b0);
    begin_case(name);
    start_model(1.05);
    cycles(20);
    release_reset;
    wait_ready(20000, seen);
    check(seen, "ready never rose");
    repeat (6) @(posedge slow);
    do begin
      @(posedge slow);
      cycles(SYNC_LATENCY + 1);
    end while (window_edges != (middle ? 2 : 1));
    if (middle) cycles(5);
    mode = HOLD;
    cycles(DROP_EDGES + 2);
    check(ready === 1'b0, "ready still high after the slow clock stopped");
    cycles(260);
    check(ready === 1'b0 && mute === 1'b0, "ready or mute after 8 us without a slow clock");
  endtask

  logic [4:0] code_low, code_high, code_middle;
  logic [4:0] code_slow_low, code_slow_high, first_slow_low, first_slow_high;
  logic [4:0] code_direct_low, code_direct_high;
  bit seen;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset with slow unknown from the first edge, then a search near the middle
    rst_n = 1'b0;
    slow_unknown = 1'b1;
    cycles(10);
    slow_unknown = 1'b0;
    start_model(1.05);
    cycles(20);
    release_reset;
    wait_ready(20000, seen);
    check(seen && settle_edges <= 14, $sformatf("ready after %0d slow periods", settle_edges));
    check(trim === ideal_code(1.05), $sformatf("final code %0d, ideal %0d", trim, ideal_code(1.05)));
    $display("search %s: final code %0d, ready after %0d slow periods", case_name, trim, settle_edges);
    cycles(200);

    search_case("search_code_1", 0.5595, 1, 2, code_low);
    search_case("search_code_15", 1.05, 14, 16, code_middle);
    search_case("search_code_30", 1.535, 29, 30, code_high);

    // release inside a high and a low half
    release_case("release_slow_low", 1'b0, 0.5595, code_slow_low, first_slow_low);
    release_case("release_slow_high", 1'b1, 0.5595, code_slow_high, first_slow_high);
    check(code_slow_high === code_slow_low,
          $sformatf("final code %0d with slow high at release, %0d with slow low", code_slow_high, code_slow_low));
    check(first_slow_high === first_slow_low, "first decision differs from the release with slow low");
    direct_release_case("direct_release_slow_low", 1'b0, code_direct_low);
    direct_release_case("direct_release_slow_high", 1'b1, code_direct_high);
    check(code_direct_high === code_direct_low, "exact windows give another code with slow high at release");

    // slow clock stopped after ready
    stop_case("stop_after_opening_edge", 0);
    stop_case("stop_after_middle_edge", 1);

    // six times the jitter after ready, so that windows drop ready at every phase
    assert_reset(1'b0);
    begin_case("noisy_windows");
    start_model(1.05);
    cycles(20);
    release_reset;
    wait_ready(20000, seen);
    check(seen, "ready never rose");
    drops = 0;
    jitter_gain = 6.0;
    repeat (120) @(posedge slow);
    jitter_gain = 1.0;
    check(drops >= 10, $sformatf("only %0d drops in 60 noisy windows", drops));
    $display("search %s: ready dropped %0d times in 60 windows", case_name, drops);

    // no slow clock at all
    assert_reset(1'b1);
    begin_case("slow_never_starts_low");
    mode = HOLD;
    slow_level = 1'b0;
    release_reset;
    cycles(640);
    check(ready === 1'b0 && mute === 1'b1 && trim === 5'b10000, "outputs left their reset values");
    assert_reset(1'b1);
    begin_case("slow_never_starts_high");
    slow_level = 1'b1;
    release_reset;
    cycles(640);
    check(ready === 1'b0 && mute === 1'b1 && trim === 5'b10000, "outputs left their reset values");

    // saturation from reset: 160 counts would wrap to 32
    assert_reset(1'b0);
    begin_case("saturation_from_reset");
    slow_level = 1'b0;
    release_reset;
    cycles(4);
    start_direct(80);
    wait_windows(6, 4000);
    check(trim === 5'b11111, $sformatf("code %0d after windows of 160 counts", trim));
    cycles(150);
    check(dut.count == 127, $sformatf("count %0d in a window of 160 counts", dut.count));
    wait_windows(7, 4000);
    check(ready === 1'b0 && mute === 1'b1, "ready or mute after windows of 160 counts");
    stop_direct;

    // verification missed twice, then met with the same code
    assert_reset(1'b0);
    begin_case("verification_missed");
    release_reset;
    cycles(4);
    repeat (5) push_window(32);
    push_window(29);
    push_window(36);
    push_window(31);
    start_direct(16);
    wait_windows(7, 2000);
    check(ready === 1'b0 && mute === 1'b1 && trim === 5'b11111, "outputs after two missed verifications");
    wait_windows(8, 2000);
    check(ready === 1'b1 && mute === 1'b0 && trim === 5'b11111, "outputs after a window of 31 counts");
    stop_direct;

    // windows after ready, the contract for drops, then a reset while ready is low
    assert_reset(1'b0);
    begin_case("windows_after_ready");
    release_reset;
    cycles(4);
    repeat (6) push_window(32);
    push_window(30);
    push_window(35);
    push_window(29);
    push_window(32);
    for (int count = 36; count <= 40; count++) begin
      push_window(count);
      push_window(32);
    end
    push_window(25);
    push_window(45);
    push_window(29);
    push_window(36);
    push_window(33);
    push_window(160);
    push_window(200);
    push_window(34);
    push_window(29);
    start_direct(16);
    wait_windows(6, 2000);
    check(ready === 1'b1 && trim === 5'b11111, "not ready at code 31 after windows of 32 counts");
    wait_windows(8, 2000);
    check(ready === 1'b1, "ready fell after windows of 30 and 35 counts");
    wait_windows(9, 2000);
    check(ready === 1'b0, "ready held after a window of 29 counts");
    wait_windows(10, 2000);
    check(ready === 1'b1, "ready did not return after a window of 32 counts");

    begin_case("windows_above_35");
    wait_windows(20, 4000);
    check(ready === 1'b1, "ready did not return after the last window of 32 counts");

    begin_case("consecutive_bad_windows");
    wait_windows(24, 4000);
    check(ready === 1'b0, "ready returned during bad windows");
    wait_windows(25, 2000);
    check(ready === 1'b1, "ready did not return after a window of 33 counts");

    begin_case("saturation_after_ready");
    wait_windows(26, 4000);
    check(ready === 1'b0, "ready returned after a window of 160 counts");
    cycles(150);
    check(dut.count == 127, $sformatf("count %0d in a window of 200 counts", dut.count));
    wait_windows(27, 4000);
    check(ready === 1'b0, "ready returned after a window of 200 counts");
    wait_windows(28, 2000);
    check(ready === 1'b1, "ready did not return after a window of 34 counts");

    begin_case("reset_while_ready_low");
    wait_windows(29, 2000);
    check(ready === 1'b0, "ready held after a window of 29 counts");
    cycles(200);
    assert_reset(1'b1);
    stop_direct;
    check(trim === 5'b10000 && ready === 1'b0 && mute === 1'b1, "outputs in reset");
    start_model(0.5595);
    cycles(20);
    release_reset;
    wait_ready(20000, seen);
    check(seen && settle_edges <= 14, $sformatf("new search ready after %0d slow periods", settle_edges));
    check(windows_closed == 6, $sformatf("new search took %0d windows", windows_closed));
    check(trim === code_low, $sformatf("new search code %0d, first search %0d", trim, code_low));
    cycles(100);

    $display("latency: ready rises %.2f to %.2f reference cycles after the closing slow edge",
             rise_latency_min, rise_latency_max);
    $display("latency: below 30 counts ready falls %.2f to %.2f cycles after the closing slow edge",
             low_drop_min, low_drop_max);
    $display("latency: above 35 counts ready falls %.2f to %.2f cycles after the opening slow edge",
             high_drop_min, high_drop_max);
    $display("latency: of those, windows of 36 to 38 counts drop it %.2f to %.2f cycles after their closing edge",
             late_drop_min, late_drop_max);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #3.0e6;
    case_name = "time_limit";
    fail("the testbench did not finish within 3 ms of simulated time");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
