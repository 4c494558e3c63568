`timescale 1ns/1ps

module acacolumnsar_seq_tb;

  localparam real PERIOD = 1000.0;
  localparam int WAKE_CYCLES = 25;
  localparam int CONV_CYCLES = 40;
  localparam int CODE_CYCLE = 28;
  localparam int CONVERSION_TIMEOUT = 200;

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
  real  input_drop = 0.0;
  real  dac_drop = 0.0;
  int   xu_lift = 0;
  logic [8:0] injections_before = '0;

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
      dac_drop = dac_drop + 112.0;
    if (rising[8] === 1'b1) begin
      if (dn !== 1'b1)
        error("pedestal fired with dn low");
      if (!az)
        dac_drop = dac_drop + 120.0;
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

  // coarse_offset shifts the coarse decisions and flip_cycle inverts one
  // decision, to stand in for latch offset and noise
  logic strobe_decision;
  int   strobe_cycle;
  real  coarse_offset = 0.0;
  int   flip_cycle = -1;

  always @(posedge clk_cmp) begin
    strobe_cycle = int'($floor(($realtime - run_start_time) / PERIOD));
    if (strobe_cycle <= 16)
      strobe_decision = (dac_drop < input_drop + coarse_offset);
    else
      strobe_decision = (dac_drop < input_drop);
    if (strobe_cycle == flip_cycle)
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
  typedef enum {EXPECT_NONE, EXPECT_IDLE, EXPECT_RUN, EXPECT_PD, EXPECT_RESET} expect_t;
  expect_t expect_state = EXPECT_NONE;
  logic    idle_valid = 1'b0;

  function automatic logic [6:0] expected_inj_f(input int n);
    case (n)
      2, 3:   return 7'b1111111;
      18:     return 7'b0111000;
      20:     return 7'b0100000;
      21:     return 7'b0010000;
      22:     return 7'b0001000;
      23:     return 7'b0000100;
      24:     return 7'b0000010;
      25, 26, 27: return 7'b0000001;
      default: return 7'b0000000;
    endcase
  endfunction

  function automatic logic expected_dn(input int n);
    logic stopped;
    if (n == 8)
      return 1'b1;
    if (n >= 10 && n <= 17) begin
      stopped = 1'b0;
      for (int m = 9; m < n - 1; m++)
        if (decision_at[m] == 1'b0)
          stopped = 1'b1;
      return decision_at[n - 1] & ~stopped;
    end
    if (n >= 20 && n <= 27)
      return decision_at[n - 1];
    return 1'b0;
  endfunction

  task automatic expect_bit(input string name, input logic actual, input logic wanted, input int n,
                            input bit high_half);
    if (actual !== wanted)
      error($sformatf("%s is %b, expected %b (cycle %0d, %s half)", name, actual, wanted, n,
                      high_half ? "high" : "low"));
  endtask

  task automatic check_static(input int n, input bit high_half);
    expect_bit("pd_a", pd_a, 1'b0, n, high_half);
    expect_bit("scan_out", scan_out, 1'b0, n, high_half);
    if (trim_c !== 7'd64 || trim_p !== 7'd64)
      error($sformatf("trims are %0d and %0d, expected 64 and 64", trim_c, trim_p));
    expect_bit("trim_flag", trim_flag, 1'b0, n, high_half);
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

  task automatic check_run(input int n, input bit high_half);
    logic [6:0] wanted_f;
    logic       wanted_c, wanted_p, fires;
    wanted_f = high_half ? expected_inj_f(n) : 7'd0;
    wanted_c = high_half && n >= 10 && n <= 17;
    wanted_p = high_half && n == 8;
    fires = (|wanted_f) | wanted_c | wanted_p;
    check_static(n, high_half);
    expect_bit("busy", busy, 1'b1, n, high_half);
    expect_bit("row_rst", row_rst, n <= 4, n, high_half);
    expect_bit("sample", sample, n <= 5 || n >= 29, n, high_half);
    expect_bit("az", az, high_half ? n <= 5 : n <= 4, n, high_half);
    expect_bit("rst_cd", rst_cd, n <= 4 || n >= 29, n, high_half);
    expect_bit("rst_u", rst_u, n == 0 || (n == 1 && high_half) || n >= 29, n, high_half);
    expect_bit("en_amp", en_amp, n <= 28, n, high_half);
    expect_bit("row_tx", row_tx, high_half ? n == 7 : n == 6, n, high_half);
    expect_bit("clk_cmp", clk_cmp,
               !high_half && ((n >= 9 && n <= 16) || (n >= 19 && n <= 27)), n, high_half);
    expect_bit("rst_cs", rst_cs, !fires, n, high_half);
    if (inj_f !== wanted_f)
      error($sformatf("inj_f is %b, expected %b (cycle %0d)", inj_f, wanted_f, n));
    expect_bit("inj_c", inj_c, wanted_c, n, high_half);
    expect_bit("inj_p", inj_p, wanted_p, n, high_half);
    if (high_half)
      expect_bit("dn", dn, fires ? expected_dn(n) : 1'b0, n, high_half);
    expect_bit("code_valid", code_valid, n >= CODE_CYCLE ? 1'b1 : 1'b0, n, high_half);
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
    expect_state = EXPECT_RUN;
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

  // tests
  int  seed = 20261219;
  int  result, valid_cycles, busy_cycles;
  real drop;
  real coarse_offsets [4] = '{-7.5, -3.0, 3.0, 7.5};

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
    for (int m = 1; m < 4; m++) begin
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
