`timescale 1ns/1ps

module acacolumnsar_seq_tb;

  localparam real PERIOD = 1000.0;
  localparam int WAKE_CYCLES = 25;
  localparam int CONV_CYCLES = 40;
  localparam int CODE_CYCLE = 28;
  localparam int CONVERSION_TIMEOUT = 200;
  localparam int DARK_TARGET = 8;
  localparam int PEDESTAL_FRAMES = 21;
  localparam int TRIAL_FRAMES = 8;
  localparam int CALIBRATION_FRAMES = PEDESTAL_FRAMES + 7 * TRIAL_FRAMES;
  localparam int CALIBRATION_CYCLES = CALIBRATION_FRAMES * CONV_CYCLES;

  // stimulus
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       start = 1'b0;
  logic [1:0] mode = 2'd0;
  logic       dec = 1'b0;
  logic       scan_in = 1'b0;
  logic       scan_en = 1'b0;

  // outputs
  logic [9:0] code;
  logic       code_valid, busy, trim_flag, scan_out, row_rst, row_tx;
  logic       sample_n, az_n, rst_cd_n, rst_u_n, rst_cs_n, en_amp_n, dn;
  logic [6:0] inj_f;
  logic       inj_c, inj_p, clk_cmp, pd_a;

  // active-low enables read as the switch states that they command
  wire        sample = ~sample_n & ~pd_a;
  wire        az     = ~az_n & ~pd_a;
  wire        rst_cd = ~rst_cd_n & ~pd_a;
  wire        rst_u  = ~rst_u_n & ~pd_a;
  wire        rst_cs = ~rst_cs_n & ~pd_a;
  wire        en_amp = ~en_amp_n & ~pd_a;
  logic [6:0] trim_c, trim_p;

  acacolumnsar_seq dut (.*);

  // trim presets
  logic [6:0] low_trim_c, low_trim_p, high_trim_c, high_trim_p;
  logic       low_flag, high_flag;

  acacolumnsar_seq #(.TRIM_C_INIT(7'd0), .TRIM_P_INIT(7'd40)) dut_low (
    .clk, .rst_n, .pd, .start(1'b0), .mode, .dec, .scan_in, .scan_en,
    .code(), .code_valid(), .busy(), .trim_flag(low_flag), .scan_out(), .row_rst(), .row_tx(),
    .sample_n(), .az_n(), .rst_cd_n(), .rst_u_n(), .rst_cs_n(), .dn(), .inj_f(), .inj_c(),
    .inj_p(), .en_amp_n(), .clk_cmp(), .pd_a(), .trim_c(low_trim_c), .trim_p(low_trim_p));

  acacolumnsar_seq #(.TRIM_C_INIT(7'd90), .TRIM_P_INIT(7'd127)) dut_high (
    .clk, .rst_n, .pd, .start(1'b0), .mode, .dec, .scan_in, .scan_en,
    .code(), .code_valid(), .busy(), .trim_flag(high_flag), .scan_out(), .row_rst(), .row_tx(),
    .sample_n(), .az_n(), .rst_cd_n(), .rst_u_n(), .rst_cs_n(), .dn(), .inj_f(), .inj_c(),
    .inj_p(), .en_amp_n(), .clk_cmp(), .pd_a(), .trim_c(high_trim_c), .trim_p(high_trim_p));

  always #(PERIOD / 2) clk = ~clk;

  // bookkeeping
  int    errors = 0;
  int    unknown_outputs = 0;
  int    passed = 0;
  int    failed = 0;
  int    test_errors_before;
  string test_name;

  task automatic error(input string message);
    errors++;
    if (errors <= 40)
      $display("ERROR %0t [%s] %s", $time, test_name, message);
  endtask

  task automatic begin_test(input string name);
    test_name = name;
    test_errors_before = errors;
  endtask

  task automatic end_test;
    if (errors == test_errors_before) begin
      passed++;
      $display("PASS %s", test_name);
    end else begin
      failed++;
      $display("FAIL %s (%0d errors)", test_name, errors - test_errors_before);
    end
  endtask

  // ideal dac and comparator
  // dac_drop is the DAC level below the auto-zero level in LSB, xu_lift the
  // charge that the pull-up cells have put on xu since rst_u last released.
  // The pedestal and the coarse step follow their trims, and coarse_scale
  // stands in for a coarse cell off its nominal size.
  real  input_drop = 0.0;
  real  dac_drop = 0.0;
  int   xu_lift = 0;
  real  coarse_scale = 1.0;
  logic [8:0] injections_before = '0;

  function automatic real pedestal_lsb(input logic [6:0] code);
    return 120.0 + 0.4 * (real'(code) - 64.0);
  endfunction

  function automatic real coarse_lsb(input logic [6:0] code);
    return coarse_scale * 112.0 * (1.0 + 0.0025 * (real'(code) - 64.0));
  endfunction

  always @(inj_f or inj_c or inj_p) begin
    logic [8:0] now;
    logic [8:0] rising;
    now = {inj_p, inj_c, inj_f};
    rising = now & ~injections_before;
    injections_before = now;
    for (int i = 0; i < 7; i++) begin
      if (rising[i] === 1'b1) begin
        if (!az)
          dac_drop = dn ? dac_drop + real'(1 << i) : dac_drop - real'(1 << i);
        if (!dn && !rst_u)
          xu_lift += (1 << i);
      end
    end
    if (rising[7] === 1'b1 && !az && dn)
      dac_drop = dac_drop + coarse_lsb(trim_c);
    if (rising[8] === 1'b1) begin
      if (dn !== 1'b1)
        error("pedestal fired with dn low");
      if (!az)
        dac_drop = dac_drop + pedestal_lsb(trim_p);
    end
  end

  always @(az)
    if (az === 1'b1)
      dac_drop = 0.0;

  always @(rst_u)
    if (rst_u === 1'b1)
      xu_lift = 0;

  // the latch resolves 50 ns after its strobe and holds until the next one
  logic decision_at [0:CONV_CYCLES-1];
  real  run_start_time = 0.0;
  bit   calibration_run = 1'b0;

  // cycles count from the accepting edge, or from the end of wake-up, and
  // restart every frame in a calibration
  function automatic int run_cycle();
    int n;
    n = int'($floor(($realtime - run_start_time) / PERIOD));
    if (calibration_run && n >= 0 && n < CALIBRATION_CYCLES)
      n = n % CONV_CYCLES;
    return n;
  endfunction

  // comparator_offset shifts every decision and coarse_offset only the coarse
  // ones, and flip_cycle inverts one decision, to stand in for latch offset
  // and noise. In a calibration the flip is made only in the frames that
  // flip_frames lists.
  logic strobe_decision;
  int   strobe_cycle;
  real  comparator_offset = 0.0;
  real  coarse_offset = 0.0;
  int   flip_cycle = -1;
  int   flip_frames [$];

  function automatic bit flip_now();
    int frame;
    if (!calibration_run)
      return 1'b1;
    frame = int'($floor(($realtime - run_start_time) / PERIOD)) / CONV_CYCLES;
    foreach (flip_frames[i])
      if (flip_frames[i] == frame)
        return 1'b1;
    return 1'b0;
  endfunction

  always @(posedge clk_cmp) begin
    strobe_cycle = run_cycle();
    if (strobe_cycle <= 16)
      strobe_decision = (dac_drop < input_drop + comparator_offset + coarse_offset);
    else
      strobe_decision = (dac_drop < input_drop + comparator_offset);
    if (strobe_cycle == flip_cycle && flip_now())
      strobe_decision = ~strobe_decision;
    if (clk !== 1'b0)
      error("clk_cmp rose while clk is high");
    if (strobe_cycle >= 0 && strobe_cycle < CONV_CYCLES)
      decision_at[strobe_cycle] = strobe_decision;
    dec <= #50 strobe_decision;
  end

  // pulse and dn hazards
  always @(dn)
    if (clk === 1'b1 && (|{inj_f, inj_c, inj_p}))
      error("dn changed while an injection is high");

  always @(inj_f or inj_c or inj_p)
    if (clk !== 1'b1 && (|{inj_f, inj_c, inj_p}) !== 1'b0)
      error("injection high while clk is low");

  // unknown outputs
  wire [47:0] every_output = {code, code_valid, busy, trim_flag, scan_out, row_rst, row_tx,
                              sample, az, rst_cd, rst_u, rst_cs, dn, inj_f, inj_c, inj_p,
                              en_amp, clk_cmp, pd_a, trim_c, trim_p};

  always @(every_output)
    if ($time > 0 && $isunknown(every_output)) begin
      unknown_outputs++;
      error($sformatf("unknown output %b", every_output));
    end

  // expected waveforms, checked in the middle of every half cycle
  typedef enum {EXPECT_NONE, EXPECT_IDLE, EXPECT_RUN, EXPECT_PD, EXPECT_RESET,
                EXPECT_CALIBRATION} expect_t;
  expect_t    expect_state = EXPECT_NONE;
  logic       idle_valid = 1'b0;
  logic [6:0] expected_trim_c = 7'd64;
  logic [6:0] expected_trim_p = 7'd64;

  // trials fire the coarse cell down, then pull-ups of 64, 32 and 16 in
  // separate cycles, then search with steps of 16 to 1
  function automatic logic [6:0] expected_inj_f(input int n, input bit trial);
    case (n)
      2, 3:   return 7'b1111111;
      18:     return 7'b0111000;
      20:     return 7'b0100000;
      21:     return 7'b0010000;
      22:     return 7'b0001000;
      23:     return 7'b0000100;
      24:     return 7'b0000010;
      25, 26, 27: return 7'b0000001;
      default: ;
    endcase
    if (!trial)
      return 7'b0000000;
    case (n)
      29:     return 7'b1000000;
      30:     return 7'b0100000;
      31:     return 7'b0010000;
      33:     return 7'b0010000;
      34:     return 7'b0001000;
      35:     return 7'b0000100;
      36:     return 7'b0000010;
      37, 38: return 7'b0000001;
      default: return 7'b0000000;
    endcase
  endfunction

  function automatic logic expected_dn(input int n);
    logic stopped;
    if (n == 8 || n == 28)
      return 1'b1;
    if (n >= 10 && n <= 17) begin
      stopped = 1'b0;
      for (int m = 9; m < n - 1; m++)
        if (decision_at[m] == 1'b0)
          stopped = 1'b1;
      return decision_at[n - 1] & ~stopped;
    end
    if ((n >= 20 && n <= 27) || (n >= 33 && n <= 38))
      return decision_at[n - 1];
    return 1'b0;
  endfunction

  task automatic expect_bit(input string name, input logic actual, input logic wanted, input int n,
                            input bit high_half);
    if (actual !== wanted)
      error($sformatf("%s is %b, expected %b (cycle %0d, %s half)", name, actual, wanted, n,
                      high_half ? "high" : "low"));
  endtask

  function automatic logic at_bank_end(input logic [6:0] c, input logic [6:0] p);
    return c == 7'd0 || c == 7'd127 || p == 7'd0 || p == 7'd127;
  endfunction

  // a calibration checks its trims frame by frame instead
  task automatic check_static(input int n, input bit high_half);
    expect_bit("pd_a", pd_a, 1'b0, n, high_half);
    expect_bit("scan_out", scan_out, 1'b0, n, high_half);
    if (expect_state == EXPECT_CALIBRATION)
      return;
    if (trim_c !== expected_trim_c || trim_p !== expected_trim_p)
      error($sformatf("trims are %0d and %0d, expected %0d and %0d", trim_c, trim_p,
                      expected_trim_c, expected_trim_p));
    expect_bit("trim_flag", trim_flag, at_bank_end(expected_trim_c, expected_trim_p), n, high_half);
  endtask

  task automatic check_idle(input bit high_half);
    check_static(-1, high_half);
    expect_bit("busy", busy, 1'b0, -1, high_half);
    expect_bit("sample", sample, 1'b1, -1, high_half);
    expect_bit("rst_cd", rst_cd, 1'b1, -1, high_half);
    expect_bit("rst_u", rst_u, 1'b1, -1, high_half);
    expect_bit("rst_cs", rst_cs, 1'b1, -1, high_half);
    expect_bit("az", az, 1'b0, -1, high_half);
    expect_bit("en_amp", en_amp, 1'b0, -1, high_half);
    expect_bit("clk_cmp", clk_cmp, 1'b0, -1, high_half);
    expect_bit("dn", dn, 1'b0, -1, high_half);
    expect_bit("row_rst", row_rst, 1'b0, -1, high_half);
    expect_bit("row_tx", row_tx, 1'b0, -1, high_half);
    if ({inj_f, inj_c, inj_p} !== '0)
      error("injection while idle");
    expect_bit("code_valid", code_valid, idle_valid, -1, high_half);
  endtask

  task automatic check_wake(input int n, input bit high_half);
    check_static(n, high_half);
    expect_bit("busy", busy, 1'b1, n, high_half);
    expect_bit("en_amp", en_amp, 1'b1, n, high_half);
    expect_bit("sample", sample, 1'b1, n, high_half);
    expect_bit("az", az, 1'b1, n, high_half);
    expect_bit("rst_cd", rst_cd, 1'b1, n, high_half);
    expect_bit("rst_u", rst_u, 1'b1, n, high_half);
    expect_bit("rst_cs", rst_cs, 1'b1, n, high_half);
    expect_bit("clk_cmp", clk_cmp, 1'b0, n, high_half);
    expect_bit("dn", dn, 1'b0, n, high_half);
    expect_bit("row_rst", row_rst, 1'b0, n, high_half);
    expect_bit("row_tx", row_tx, 1'b0, n, high_half);
    if ({inj_f, inj_c, inj_p} !== '0)
      error("injection during wake-up");
  endtask

  // A calibration frame is a conversion frame with the row controls and
  // code_valid low. A trial frame keeps the analog part on to cycle 38.
  task automatic check_run(input int n, input bit high_half, input bit calibration = 1'b0,
                           input bit trial = 1'b0);
    logic [6:0] wanted_f;
    logic       wanted_c, wanted_p, fires;
    int         last_analog;
    last_analog = trial ? 38 : 28;
    wanted_f = high_half ? expected_inj_f(n, trial) : 7'd0;
    wanted_c = high_half && ((n >= 10 && n <= 17) || (trial && n == 28));
    wanted_p = high_half && n == 8;
    fires = (|wanted_f) | wanted_c | wanted_p;
    check_static(n, high_half);
    expect_bit("busy", busy, 1'b1, n, high_half);
    expect_bit("row_rst", row_rst, !calibration && n <= 4, n, high_half);
    expect_bit("sample", sample, n <= 5 || n > last_analog, n, high_half);
    expect_bit("az", az, high_half ? n <= 5 : n <= 4, n, high_half);
    expect_bit("rst_cd", rst_cd, n <= 4 || n > last_analog, n, high_half);
    expect_bit("rst_u", rst_u, n == 0 || (n == 1 && high_half) || n > last_analog, n, high_half);
    expect_bit("en_amp", en_amp, n <= last_analog, n, high_half);
    expect_bit("row_tx", row_tx, !calibration && (high_half ? n == 7 : n == 6), n, high_half);
    expect_bit("clk_cmp", clk_cmp,
               !high_half && ((n >= 9 && n <= 16) || (n >= 19 && n <= 27) ||
                              (trial && n >= 32 && n <= 38)), n, high_half);
    expect_bit("rst_cs", rst_cs, !fires, n, high_half);
    if (inj_f !== wanted_f)
      error($sformatf("inj_f is %b, expected %b (cycle %0d)", inj_f, wanted_f, n));
    expect_bit("inj_c", inj_c, wanted_c, n, high_half);
    expect_bit("inj_p", inj_p, wanted_p, n, high_half);
    if (high_half)
      expect_bit("dn", dn, fires ? expected_dn(n) : 1'b0, n, high_half);
    expect_bit("code_valid", code_valid, !calibration && n >= CODE_CYCLE, n, high_half);
  endtask

  // calibration frames
  // The trims of every frame are kept for check_search_order, and must hold
  // still from the edge that starts the frame to its end.
  logic [6:0] frame_trim_c [CALIBRATION_FRAMES];
  logic [6:0] frame_trim_p [CALIBRATION_FRAMES];
  logic [9:0] code_before;
  logic [6:0] trim_c_at_start;

  task automatic check_calibration(input bit high_half);
    int n, frame, m;
    n = int'($floor(($realtime - run_start_time) / PERIOD));
    if (n < 0) begin
      check_wake(n, high_half);
      return;
    end
    if (n >= CALIBRATION_CYCLES) begin
      check_idle(high_half);
      return;
    end
    frame = n / CONV_CYCLES;
    m = n % CONV_CYCLES;
    if (m == 0 && high_half) begin
      frame_trim_c[frame] = trim_c;
      frame_trim_p[frame] = trim_p;
    end else if (trim_c !== frame_trim_c[frame] || trim_p !== frame_trim_p[frame]) begin
      error($sformatf("trims moved to %0d and %0d in frame %0d, cycle %0d", trim_c, trim_p,
                      frame, m));
    end
    expect_bit("trim_flag", trim_flag, at_bank_end(trim_c, trim_p), m, high_half);
    if (code !== code_before)
      error($sformatf("code moved to %0d in a calibration (frame %0d, cycle %0d)", code, frame, m));
    check_run(m, high_half, 1'b1, frame >= PEDESTAL_FRAMES);
  endtask

  task automatic check_reset(input bit high_half);
    check_static(-1, high_half);
    expect_bit("busy", busy, 1'b0, -1, high_half);
    expect_bit("en_amp", en_amp, 1'b1, -1, high_half);
    expect_bit("sample", sample, 1'b1, -1, high_half);
    expect_bit("az", az, 1'b1, -1, high_half);
    expect_bit("rst_cd", rst_cd, 1'b1, -1, high_half);
    expect_bit("rst_u", rst_u, 1'b1, -1, high_half);
    expect_bit("rst_cs", rst_cs, 1'b1, -1, high_half);
    expect_bit("clk_cmp", clk_cmp, 1'b0, -1, high_half);
    expect_bit("dn", dn, 1'b0, -1, high_half);
    expect_bit("row_rst", row_rst, 1'b0, -1, high_half);
    expect_bit("row_tx", row_tx, 1'b0, -1, high_half);
    if ({inj_f, inj_c, inj_p} !== '0)
      error("injection in reset");
    expect_bit("code_valid", code_valid, 1'b0, -1, high_half);
  endtask

  task automatic check_pd(input bit high_half);
    if (every_output !== 48'd1 << 14)
      error($sformatf("outputs in power-down are %b, only pd_a may be high", every_output));
  endtask

  task automatic check_half(input bit high_half);
    int n;
    n = int'($floor(($realtime - run_start_time) / PERIOD));
    case (expect_state)
      EXPECT_IDLE: check_idle(high_half);
      EXPECT_PD: check_pd(high_half);
      EXPECT_RESET: check_reset(high_half);
      EXPECT_RUN: begin
        if (n < 0)
          check_wake(n, high_half);
        else if (n < CONV_CYCLES)
          check_run(n, high_half);
        else
          check_idle(high_half);
      end
      EXPECT_CALIBRATION: check_calibration(high_half);
      default: ;
    endcase
  endtask

  always @(posedge clk) begin
    #(PERIOD / 4);
    check_half(1'b1);
  end

  always @(negedge clk) begin
    #(PERIOD / 4);
    check_half(1'b0);
  end

  // drivers
  // start is presented in a clock-low half and taken at the next rising edge.
  task automatic present_start(input logic [1:0] start_mode);
    @(negedge clk);
    mode = start_mode;
    start = 1'b1;
    @(posedge clk);
    #1;
    start = 1'b0;
  endtask

  task automatic begin_run(input bit with_wake);
    for (int m = 0; m < CONV_CYCLES; m++)
      decision_at[m] = 1'bx;
    run_start_time = $realtime + (with_wake ? WAKE_CYCLES * PERIOD : 0.0);
    calibration_run = 1'b0;
    expect_state = EXPECT_RUN;
  endtask

  task automatic begin_calibration(input bit with_wake);
    for (int m = 0; m < CONV_CYCLES; m++)
      decision_at[m] = 1'bx;
    run_start_time = $realtime + (with_wake ? WAKE_CYCLES * PERIOD : 0.0);
    calibration_run = 1'b1;
    idle_valid = 1'b0;
    expect_state = EXPECT_CALIBRATION;
  endtask

  // one calibration against a zero drop, counting cycles from the accepting
  // edge to busy low
  task automatic calibrate(input bit with_wake, output int busy_cycles);
    input_drop = 0.0;
    code_before = code;
    trim_c_at_start = trim_c;
    @(negedge clk);
    mode = 2'd1;
    start = 1'b1;
    @(posedge clk);
    begin_calibration(with_wake);
    #1;
    start = 1'b0;
    mode = 2'd0;
    busy_cycles = 0;
    while (busy === 1'b1 && busy_cycles < CALIBRATION_CYCLES + WAKE_CYCLES + 10) begin
      @(posedge clk);
      #1;
      busy_cycles++;
    end
    if (busy === 1'b1)
      error("calibration still busy");
    finish_calibration();
  endtask

  // The pedestal trials of bit 6 - g set that bit over the bits already
  // decided, three frames each. Then the coarse trials do the same, eight
  // frames each, with the pedestal trim dithered by -1, 0, +1 and +2 codes.
  function automatic logic [6:0] trial_code(input logic [6:0] result, input int g);
    logic [6:0] decided;
    decided = result & ~((7'd1 << (7 - g)) - 7'd1);
    return decided | (7'd1 << (6 - g));
  endfunction

  function automatic logic [6:0] dithered(input logic [6:0] base, input int frame);
    int offsets [4] = '{-1, 0, 1, 2};
    int sum;
    sum = int'(base) + offsets[frame % 4];
    return 7'(sum < 0 ? 0 : (sum > 127 ? 127 : sum));
  endfunction

  task automatic check_search_order(input logic [6:0] trim_c_before);
    int j;
    for (int f = 0; f < CALIBRATION_FRAMES; f++) begin
      logic [6:0] wanted_c, wanted_p;
      if (f < PEDESTAL_FRAMES) begin
        wanted_c = trim_c_before;
        wanted_p = trial_code(trim_p, f / 3);
      end else begin
        j = f - PEDESTAL_FRAMES;
        wanted_c = trial_code(trim_c, j / TRIAL_FRAMES);
        wanted_p = dithered(trim_p, j % TRIAL_FRAMES);
      end
      if (frame_trim_c[f] !== wanted_c || frame_trim_p[f] !== wanted_p)
        error($sformatf("frame %0d ran with trims %0d and %0d, expected %0d and %0d", f,
                        frame_trim_c[f], frame_trim_p[f], wanted_c, wanted_p));
    end
  endtask

  task automatic finish_calibration;
    check_search_order(trim_c_at_start);
    expected_trim_c = trim_c;
    expected_trim_p = trim_p;
    if (code_valid !== 1'b0)
      error("code_valid is high after a calibration");
    expect_state = EXPECT_IDLE;
  endtask

  // one conversion, counting cycles from the accepting edge to code_valid and to busy low
  task automatic convert(input real drop, input bit with_wake, output int result,
                         output int valid_cycles, output int busy_cycles);
    input_drop = drop;
    @(negedge clk);
    mode = 2'd0;
    start = 1'b1;
    @(posedge clk);
    begin_run(with_wake);
    #1;
    start = 1'b0;
    valid_cycles = 0;
    while (code_valid !== 1'b1 && valid_cycles < CONVERSION_TIMEOUT) begin
      @(posedge clk);
      #1;
      valid_cycles++;
    end
    result = code;
    if (valid_cycles >= CONVERSION_TIMEOUT)
      error("no code_valid");
    busy_cycles = valid_cycles;
    while (busy === 1'b1 && busy_cycles < CONVERSION_TIMEOUT) begin
      @(posedge clk);
      #1;
      busy_cycles++;
    end
    idle_valid = 1'b1;
  endtask

  function automatic int ideal_code(input real drop);
    if (drop < 0.0)
      return 0;
    if (drop >= 1023.0)
      return 1023;
    return int'($floor(drop));
  endfunction

  task automatic check_code(input real drop, input bit with_wake);
    int result, valid_cycles, busy_cycles;
    convert(drop, with_wake, result, valid_cycles, busy_cycles);
    if (result != ideal_code(drop))
      error($sformatf("drop %0.4f LSB gave code %0d, expected %0d", drop, result, ideal_code(drop)));
  endtask

  // The conversion of the bench's DAC and comparator at the expected trims,
  // adding in the same order as the DAC model so that ties resolve alike.
  function automatic int model_code(input real drop);
    real level, threshold;
    int  steps, position, sum;
    bit  above;
    int  fine_steps [8] = '{32, 16, 8, 4, 2, 1, 1, 1};
    threshold = drop + comparator_offset;
    level = 0.0;
    level = level + pedestal_lsb(expected_trim_p);
    steps = 0;
    for (int i = 0; i < 8; i++)
      if (steps == i && level < threshold) begin
        level = level + coarse_lsb(expected_trim_c);
        steps++;
      end
    level = level - 8.0;
    level = level - 16.0;
    level = level - 32.0;
    position = 64;
    foreach (fine_steps[i]) begin
      above = level < threshold;
      level = above ? level + fine_steps[i] : level - fine_steps[i];
      position = above ? position + fine_steps[i] : position - fine_steps[i];
    end
    sum = 112 * steps + position + int'(level < threshold) - 1;
    return sum < 0 ? 0 : (sum > 1023 ? 1023 : sum);
  endfunction

  task automatic check_model_code(input real drop, input bit with_wake);
    int result, valid_cycles, busy_cycles;
    convert(drop, with_wake, result, valid_cycles, busy_cycles);
    if (result != model_code(drop))
      error($sformatf("drop %0.4f LSB gave code %0d at trims %0d and %0d, expected %0d", drop,
                      result, expected_trim_c, expected_trim_p, model_code(drop)));
  endtask

  // accuracy of one calibration, and a conversion with its trims
  task automatic check_calibration_result(input real offset, input real scale);
    int result, valid_cycles, busy_cycles;
    real step;
    step = coarse_lsb(trim_c);
    $display("  offset %0.1f LSB, scale %0.2f: trim_c %0d, trim_p %0d, coarse step %0.3f LSB",
             offset, scale, trim_c, trim_p, step);
    if (step < 111.5 || step > 112.5)
      error($sformatf("coarse step %0.3f LSB after calibration at offset %0.1f, scale %0.2f",
                      step, offset, scale));
    convert(0.0, 1'b0, result, valid_cycles, busy_cycles);
    if (result < DARK_TARGET - 1 || result > DARK_TARGET + 1)
      error($sformatf("dark code %0d after calibration at offset %0.1f, scale %0.2f", result,
                      offset, scale));
    if (trim_flag !== 1'b0)
      error("trim_flag set after a calibration that ends inside both banks");
    check_model_code(333.3, 1'b0);
    check_model_code(1000.2, 1'b0);
  endtask

  // tests
  int  seed = 20261219;
  int  result, valid_cycles, busy_cycles;
  real drop;
  real coarse_offsets [4] = '{-7.5, -3.0, 3.0, 7.5};
  real planted_offsets [3] = '{-5.0, 0.0, 5.0};
  real planted_scales [3] = '{0.9, 1.0, 1.1};
  int  start_cycles [6] = '{0, 39, 40, PEDESTAL_FRAMES * CONV_CYCLES + 30,
                            PEDESTAL_FRAMES * CONV_CYCLES + 39, CALIBRATION_CYCLES - 1};
  logic [6:0] found_trim_c [3];
  logic [6:0] reference_trim_c, reference_trim_p, held_trim_c, held_trim_p;
  int  calibration_cycles;
  int  unknown_before;

  initial begin
    $timeformat(-9, 0, " ns", 12);
    begin_test("reset_state");
    #(PERIOD * 0.3);
    expect_state = EXPECT_RESET;
    repeat (3) @(posedge clk);
    #(PERIOD * 0.3);
    rst_n = 1'b1;
    expect_state = EXPECT_IDLE;
    repeat (3) @(posedge clk);
    if (trim_c !== 7'd64 || trim_p !== 7'd64 || trim_flag !== 1'b0)
      error("default trims are not 64 or the flag is set");
    end_test();

    begin_test("trim_presets");
    if (low_trim_c !== 7'd0 || low_trim_p !== 7'd40 || low_flag !== 1'b1)
      error($sformatf("preset 0/40 reads %0d/%0d flag %b", low_trim_c, low_trim_p, low_flag));
    if (high_trim_c !== 7'd90 || high_trim_p !== 7'd127 || high_flag !== 1'b1)
      error($sformatf("preset 90/127 reads %0d/%0d flag %b", high_trim_c, high_trim_p, high_flag));
    end_test();

    begin_test("wake_up_length");
    convert(300.25, 1'b1, result, valid_cycles, busy_cycles);
    if (busy_cycles != WAKE_CYCLES + CONV_CYCLES)
      error($sformatf("busy for %0d cycles after the first start, expected %0d",
                      busy_cycles, WAKE_CYCLES + CONV_CYCLES));
    if (valid_cycles != WAKE_CYCLES + CODE_CYCLE)
      error($sformatf("code_valid %0d cycles after the first start, expected %0d",
                      valid_cycles, WAKE_CYCLES + CODE_CYCLE));
    if (result != 300)
      error($sformatf("first code after wake-up is %0d, expected 300", result));
    end_test();

    begin_test("xu_lift");
    input_drop = 50.5;
    present_start(2'd0);
    begin_run(1'b0);
    wait (az === 1'b0);
    if (xu_lift != 254)
      error($sformatf("xu holds %0d LSB of lift when auto-zero opens, expected 254", xu_lift));
    wait (busy === 1'b0);
    end_test();

    begin_test("latency");
    convert(511.5, 1'b0, result, valid_cycles, busy_cycles);
    $display("start to code_valid: %0d cycles", valid_cycles);
    if (valid_cycles > CONV_CYCLES)
      error($sformatf("code_valid %0d cycles after start, limit %0d", valid_cycles, CONV_CYCLES));
    if (busy_cycles != CONV_CYCLES)
      error($sformatf("busy for %0d cycles, expected %0d", busy_cycles, CONV_CYCLES));
    if (result != 511)
      error($sformatf("code %0d, expected 511", result));
    end_test();

    begin_test("codes_random");
    for (int i = 0; i < 400; i++) begin
      drop = real'($unsigned($random(seed)) % 1024000) / 1000.0 + 0.0003;
      check_code(drop, 1'b0);
    end
    end_test();

    begin_test("codes_boundaries");
    for (int k = 0; k <= 8; k++) begin
      real edges [6];
      edges = '{112.0 * k + 7.6, 112.0 * k + 8.4, 112.0 * k + 119.6, 112.0 * k + 120.4,
                112.0 * k + 63.5, 112.0 * k + 64.5};
      foreach (edges[j])
        if (edges[j] < 1023.0)
          check_code(edges[j], 1'b0);
    end
    check_code(0.001, 1'b0);
    check_code(0.5, 1'b0);
    check_code(0.999, 1'b0);
    check_code(1.5, 1'b0);
    check_code(1022.5, 1'b0);
    check_code(1022.999, 1'b0);
    check_code(1023.2, 1'b0);
    check_code(1023.9, 1'b0);
    end_test();

    begin_test("coarse_stop_holds");
    flip_cycle = 12;
    check_code(250.5, 1'b0);
    check_code(130.2, 1'b0);
    flip_cycle = -1;
    end_test();

    begin_test("coarse_error_absorbed");
    foreach (coarse_offsets[j]) begin
      coarse_offset = coarse_offsets[j];
      for (int k = 0; k <= 8; k++) begin
        check_code(112.0 * k + 5.3, 1'b0);
        check_code(112.0 * k + 119.4, 1'b0);
        if (112.0 * k + 124.6 < 1023.0)
          check_code(112.0 * k + 124.6, 1'b0);
      end
    end
    coarse_offset = 0.0;
    end_test();

    begin_test("clamp_low");
    check_code(-0.3, 1'b0);
    check_code(-1.7, 1'b0);
    check_code(-60.0, 1'b0);
    check_code(-500.0, 1'b0);
    end_test();

    begin_test("clamp_high");
    check_code(1024.3, 1'b0);
    check_code(1030.0, 1'b0);
    check_code(1200.0, 1'b0);
    check_code(3000.0, 1'b0);
    end_test();

    begin_test("start_while_busy");
    input_drop = 444.4;
    present_start(2'd0);
    begin_run(1'b0);
    for (int cycle = 0; cycle < CONV_CYCLES; cycle++) begin
      @(negedge clk);
      start = (cycle == 0 || cycle == 8 || cycle == 14 || cycle == 26 || cycle == 32 || cycle == 38);
    end
    start = 1'b0;
    @(posedge clk);
    #1;
    if (busy !== 1'b0)
      error("busy after 40 cycles, so a start while busy was taken");
    if (code !== 10'd444)
      error($sformatf("code %0d, expected 444", code));
    idle_valid = 1'b1;
    repeat (3) @(posedge clk);
    end_test();

    begin_test("back_to_back");
    @(negedge clk);
    start = 1'b1;
    for (int i = 0; i < 4; i++) begin
      int wanted;
      input_drop = 100.3 + 230.0 * i;
      wanted = ideal_code(input_drop);
      @(posedge clk);
      begin_run(1'b0);
      #1;
      start = 1'b0;
      for (int cycle = 0; cycle < CONV_CYCLES; cycle++)
        @(negedge clk);
      if (code_valid !== 1'b1 || code !== 10'(wanted))
        error($sformatf("back-to-back conversion %0d gave %0d valid %b, expected %0d",
                        i, code, code_valid, wanted));
      start = (i < 3);
    end
    @(posedge clk);
    #1;
    if (busy !== 1'b0)
      error("busy after the last back-to-back conversion");
    idle_valid = 1'b1;
    repeat (2) @(posedge clk);
    end_test();

    begin_test("other_modes_ignored");
    for (int m = 2; m < 4; m++) begin
      present_start(2'(m));
      repeat (3) @(posedge clk);
      if (busy !== 1'b0)
        error($sformatf("start in mode %0d was taken", m));
    end
    mode = 2'd0;
    end_test();

    begin_test("power_down");
    @(negedge clk);
    pd = 1'b1;
    expect_state = EXPECT_PD;
    idle_valid = 1'b0;
    repeat (5) @(posedge clk);
    present_start(2'd0);
    repeat (3) @(posedge clk);
    @(negedge clk);
    pd = 1'b0;
    expect_state = EXPECT_IDLE;
    repeat (2) @(posedge clk);
    check_code(618.6, 1'b1);
    end_test();

    begin_test("power_down_mid_conversion");
    input_drop = 900.9;
    present_start(2'd0);
    begin_run(1'b0);
    repeat (21) @(posedge clk);
    #(PERIOD * 0.6);
    pd = 1'b1;
    expect_state = EXPECT_PD;
    idle_valid = 1'b0;
    #1;
    check_pd(1'b0);
    repeat (4) @(posedge clk);
    @(negedge clk);
    pd = 1'b0;
    expect_state = EXPECT_IDLE;
    repeat (2) @(posedge clk);
    check_code(900.9, 1'b1);
    end_test();

    begin_test("reset_mid_conversion");
    input_drop = 250.1;
    present_start(2'd0);
    begin_run(1'b0);
    repeat (12) @(posedge clk);
    #(PERIOD * 0.2);
    rst_n = 1'b0;
    expect_state = EXPECT_RESET;
    idle_valid = 1'b0;
    #1;
    check_reset(1'b1);
    repeat (3) @(posedge clk);
    #(PERIOD * 0.3);
    rst_n = 1'b1;
    expect_state = EXPECT_IDLE;
    repeat (2) @(posedge clk);
    check_code(250.1, 1'b1);
    end_test();

    begin_test("calibration_after_wake");
    @(negedge clk);
    pd = 1'b1;
    expect_state = EXPECT_PD;
    repeat (3) @(posedge clk);
    @(negedge clk);
    pd = 1'b0;
    expect_state = EXPECT_IDLE;
    idle_valid = 1'b0;
    repeat (2) @(posedge clk);
    calibrate(1'b1, calibration_cycles);
    $display("  calibration busy for %0d cycles", calibration_cycles);
    if (calibration_cycles != WAKE_CYCLES + CALIBRATION_CYCLES)
      error($sformatf("calibration after power-down busy for %0d cycles, expected %0d",
                      calibration_cycles, WAKE_CYCLES + CALIBRATION_CYCLES));
    check_calibration_result(0.0, 1.0);
    end_test();

    // a column offset must move the pedestal trim and leave the coarse trim
    begin_test("calibration_offsets_and_scales");
    foreach (planted_scales[i]) begin
      coarse_scale = planted_scales[i];
      foreach (planted_offsets[j]) begin
        comparator_offset = planted_offsets[j];
        calibrate(1'b0, calibration_cycles);
        if (calibration_cycles != CALIBRATION_CYCLES)
          error($sformatf("calibration busy for %0d cycles, expected %0d", calibration_cycles,
                          CALIBRATION_CYCLES));
        found_trim_c[j] = trim_c;
        check_calibration_result(comparator_offset, coarse_scale);
        if (planted_scales[i] == 1.0 && planted_offsets[j] == 0.0) begin
          reference_trim_c = trim_c;
          reference_trim_p = trim_p;
        end
      end
      foreach (found_trim_c[j])
        if (found_trim_c[j] > found_trim_c[1] + 7'd1 || found_trim_c[j] + 7'd1 < found_trim_c[1])
          error($sformatf("coarse trims %0d, %0d and %0d at scale %0.2f differ by more than one",
                          found_trim_c[0], found_trim_c[1], found_trim_c[2], coarse_scale));
    end
    end_test();

    begin_test("trim_flag_bank_end");
    comparator_offset = 0.0;
    coarse_scale = 0.8;
    calibrate(1'b0, calibration_cycles);
    if (trim_c !== 7'd127 || trim_flag !== 1'b1)
      error($sformatf("scale 0.8 ended at trim_c %0d, flag %b, expected 127 and 1", trim_c,
                      trim_flag));
    check_model_code(0.0, 1'b0);
    check_model_code(450.5, 1'b0);
    check_model_code(1000.7, 1'b0);
    coarse_scale = 1.3;
    calibrate(1'b0, calibration_cycles);
    if (trim_c !== 7'd0 || trim_flag !== 1'b1)
      error($sformatf("scale 1.3 ended at trim_c %0d, flag %b, expected 0 and 1", trim_c,
                      trim_flag));
    check_model_code(0.0, 1'b0);
    check_model_code(700.2, 1'b0);
    coarse_scale = 1.0;
    comparator_offset = -20.0;
    calibrate(1'b0, calibration_cycles);
    if (trim_p !== 7'd0 || trim_flag !== 1'b1)
      error($sformatf("offset -20 ended at trim_p %0d, flag %b, expected 0 and 1", trim_p,
                      trim_flag));
    check_model_code(0.0, 1'b0);
    check_model_code(260.9, 1'b0);
    comparator_offset = 0.0;
    calibrate(1'b0, calibration_cycles);
    if (trim_flag !== 1'b0)
      error("trim_flag stays set after a calibration inside both banks");
    end_test();

    // one frame of a pedestal vote converts wrongly, in bits 6 and 5
    begin_test("pedestal_majority");
    flip_cycle = 19;
    flip_frames = '{1, 5};
    calibrate(1'b0, calibration_cycles);
    flip_cycle = -1;
    flip_frames = {};
    if (trim_c !== reference_trim_c || trim_p !== reference_trim_p)
      error($sformatf("trims %0d and %0d with two wrong frames, expected %0d and %0d", trim_c,
                      trim_p, reference_trim_c, reference_trim_p));
    end_test();

    // starts in both modes, in the first cycle, at frame ends, in a trial and
    // in the last cycle
    begin_test("calibration_ignores_start");
    fork
      calibrate(1'b0, calibration_cycles);
      begin
        @(posedge busy);
        #2;
        foreach (start_cycles[i]) begin
          #(run_start_time + (start_cycles[i] + 0.6) * PERIOD - $realtime);
          mode = 2'(i % 2);
          start = 1'b1;
          @(posedge clk);
          #1;
          start = 1'b0;
          mode = 2'd0;
        end
      end
    join
    if (calibration_cycles != CALIBRATION_CYCLES)
      error($sformatf("busy for %0d cycles with starts presented, expected %0d",
                      calibration_cycles, CALIBRATION_CYCLES));
    if (trim_c !== reference_trim_c || trim_p !== reference_trim_p)
      error($sformatf("trims %0d and %0d with starts presented, expected %0d and %0d", trim_c,
                      trim_p, reference_trim_c, reference_trim_p));
    repeat (2) @(posedge clk);
    end_test();

    // pd keeps the trim codes last written, here the first coarse trial
    begin_test("power_down_mid_calibration");
    code_before = code;
    trim_c_at_start = trim_c;
    present_start(2'd1);
    begin_calibration(1'b0);
    mode = 2'd0;
    #(((PEDESTAL_FRAMES + 3) * CONV_CYCLES + 13.6) * PERIOD - PERIOD - 1.0);
    held_trim_c = trim_c;
    held_trim_p = trim_p;
    if (held_trim_c !== 7'd64 || held_trim_p !== dithered(reference_trim_p, 3))
      error($sformatf("fourth coarse trial runs at %0d and %0d, expected 64 and %0d",
                      held_trim_c, held_trim_p, dithered(reference_trim_p, 3)));
    pd = 1'b1;
    expect_state = EXPECT_PD;
    #1;
    check_pd(1'b0);
    repeat (4) @(posedge clk);
    @(negedge clk);
    pd = 1'b0;
    expected_trim_c = held_trim_c;
    expected_trim_p = held_trim_p;
    expect_state = EXPECT_IDLE;
    repeat (2) @(posedge clk);
    if (busy !== 1'b0 || trim_c !== held_trim_c || trim_p !== held_trim_p)
      error($sformatf("after pd busy %b and trims %0d and %0d, expected 0, %0d and %0d", busy,
                      trim_c, trim_p, held_trim_c, held_trim_p));
    check_model_code(0.0, 1'b1);
    check_model_code(512.4, 1'b0);
    end_test();

    // a reset in a calibration restores the preset trims, and a whole
    // calibration from reset keeps every output known
    begin_test("reset_mid_calibration");
    unknown_before = unknown_outputs;
    code_before = code;
    trim_c_at_start = trim_c;
    present_start(2'd1);
    begin_calibration(1'b0);
    mode = 2'd0;
    #((30 * CONV_CYCLES + 5.2) * PERIOD - PERIOD - 1.0);
    rst_n = 1'b0;
    expect_state = EXPECT_RESET;
    expected_trim_c = 7'd64;
    expected_trim_p = 7'd64;
    #1;
    check_reset(1'b1);
    repeat (3) @(posedge clk);
    #(PERIOD * 0.3);
    rst_n = 1'b1;
    expect_state = EXPECT_IDLE;
    repeat (2) @(posedge clk);
    calibrate(1'b1, calibration_cycles);
    if (calibration_cycles != WAKE_CYCLES + CALIBRATION_CYCLES)
      error($sformatf("calibration after reset busy for %0d cycles, expected %0d",
                      calibration_cycles, WAKE_CYCLES + CALIBRATION_CYCLES));
    if (trim_c !== reference_trim_c || trim_p !== reference_trim_p)
      error($sformatf("trims %0d and %0d after reset, expected %0d and %0d", trim_c, trim_p,
                      reference_trim_c, reference_trim_p));
    if (unknown_outputs != unknown_before)
      error($sformatf("%0d unknown output events in and after the reset",
                      unknown_outputs - unknown_before));
    check_model_code(0.0, 1'b0);
    end_test();

    begin_test("no_unknown_output");
    if (unknown_outputs != 0)
      error($sformatf("%0d unknown output events", unknown_outputs));
    end_test();

    $display("failures = %0d", errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
