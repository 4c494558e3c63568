`timescale 1ns/1ps

module calibration_tb;

  localparam real PERIOD = 1000.0;
  localparam int MODE_CONVERT = 0;
  localparam int MODE_CALIBRATE = 1;
  localparam int START_TIMEOUT = 50;
  localparam int CALIBRATION_TIMEOUT = 20000;
  localparam int CONVERSION_TIMEOUT = 200;
  localparam int MAX_DROPS = 64;

  // The model sees only differences of col, so one level serves as vref and
  // as the pixel reset level.
  localparam real VREF = 1.2;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic       start = 1'b0;
  logic [1:0] mode = 2'(MODE_CONVERT);
  logic       scan_in = 1'b0;
  logic       scan_en = 1'b0;
  real        col = VREF;

  logic [9:0] code;
  logic       code_valid, busy, trim_flag, scan_out, row_rst, row_tx;
  logic       sample_n, az_n, rst_cd_n, rst_u_n, rst_cs_n, dn;
  logic [6:0] inj_f;
  logic       inj_c, inj_p, en_amp_n, clk_cmp, pd_a;
  logic [6:0] trim_c, trim_p;
  logic       dec;

`ifdef DARK_CODE_TARGET
  acacolumnsar_seq #(.DARK_CODE_TARGET(`DARK_CODE_TARGET)) sequencer (
`else
  acacolumnsar_seq sequencer (
`endif
    .clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .mode(mode), .dec(dec),
    .scan_in(scan_in), .scan_en(scan_en), .code(code), .code_valid(code_valid),
    .busy(busy), .trim_flag(trim_flag), .scan_out(scan_out), .row_rst(row_rst),
    .row_tx(row_tx), .sample_n(sample_n), .az_n(az_n), .rst_cd_n(rst_cd_n),
    .rst_u_n(rst_u_n), .rst_cs_n(rst_cs_n), .dn(dn), .inj_f(inj_f), .inj_c(inj_c),
    .inj_p(inj_p), .en_amp_n(en_amp_n), .clk_cmp(clk_cmp), .pd_a(pd_a),
    .trim_c(trim_c), .trim_p(trim_p));

  acacolumnsar_model column (
    .sample_n(sample_n), .az_n(az_n), .rst_cd_n(rst_cd_n), .rst_u_n(rst_u_n),
    .rst_cs_n(rst_cs_n), .dn(dn), .inj_f(inj_f), .inj_c(inj_c), .inj_p(inj_p),
    .en_amp_n(en_amp_n), .clk_cmp(clk_cmp), .pd_a(pd_a), .trim_c(trim_c),
    .trim_p(trim_p), .col(col), .dec(dec));

  always #(PERIOD / 2) clk = ~clk;

  // pixel: the column drops at the transfer and returns at the row reset
  real drop = 0.0;
  logic calibrating = 1'b0;

  always @(posedge row_tx)
    if (!calibrating)
      col = VREF - drop;

  always @(posedge row_rst)
    col = VREF;

  // drop list

  real drops [MAX_DROPS];
  int  drop_count;

  function automatic logic is_number_text(input string text);
    if (text.len() == 0)
      return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "." || text[i] == "e" ||
            text[i] == "E" || text[i] == "+" || text[i] == "-"))
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic read_drops;
    string list, piece;
    int    first;
    real   value;
    if (!$value$plusargs("drops=%s", list))
      $fatal(1, "calibration_tb: no drop list, give +drops=D0,D1,... in volts");
    drop_count = 0;
    first = 0;
    for (int i = 0; i <= list.len(); i++)
      if (i == list.len() || list[i] == ",") begin
        piece = list.substr(first, i - 1);
        if (!is_number_text(piece) || $sscanf(piece, "%f", value) != 1)
          $fatal(1, "calibration_tb: unreadable drop \"%s\"", piece);
        if (drop_count == MAX_DROPS)
          $fatal(1, "calibration_tb: more than %0d drops", MAX_DROPS);
        drops[drop_count] = value;
        drop_count++;
        first = i + 1;
      end
  endtask

  // sequencing

  task automatic pulse_start(input int start_mode);
    @(negedge clk);
    mode = 2'(start_mode);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_busy(input string what);
    int cycles = 0;
    while (!busy) begin
      @(posedge clk);
      cycles++;
      if (cycles > START_TIMEOUT)
        $fatal(1, "calibration_tb: the sequencer took no %s start", what);
    end
  endtask

  // A calibration may run several passes back to back, so it is over only
  // when busy has stayed low for a whole conversion length.
  task automatic calibrate(output int cycles);
    int idle = 0;
    cycles = 0;
    pulse_start(MODE_CALIBRATE);
    wait_busy("calibration");
    while (idle < 50) begin
      @(posedge clk);
      cycles++;
      idle = busy ? 0 : idle + 1;
      if (cycles > CALIBRATION_TIMEOUT)
        $fatal(1, "calibration_tb: calibration still busy after %0d cycles", CALIBRATION_TIMEOUT);
    end
    cycles -= idle;
  endtask

  task automatic convert(input real column_drop, output int result);
    int cycles = 0;
    drop = column_drop;
    pulse_start(MODE_CONVERT);
    wait_busy("conversion");
    while (!code_valid) begin
      @(posedge clk);
      cycles++;
      if (cycles > CONVERSION_TIMEOUT)
        $fatal(1, "calibration_tb: no code_valid %0d cycles after the start", CONVERSION_TIMEOUT);
    end
    result = code;
    while (busy)
      @(posedge clk);
  endtask

  initial begin
    int cycles, result;

    read_drops();

    #(2.2 * PERIOD) rst_n = 1'b1;
    #(3.0 * PERIOD) pd = 1'b0;
    #(2.0 * PERIOD);

    if (!$test$plusargs("no_calibration")) begin
      calibrating = 1'b1;
      calibrate(cycles);
      calibrating = 1'b0;
      $display("calibration_cycles = %0d", cycles);
    end
    $display("trim_coarse = %0d", trim_c);
    $display("trim_pedestal = %0d", trim_p);
    $display("trim_flag = %0d", trim_flag);

    for (int k = 0; k < drop_count; k++) begin
      convert(drops[k], result);
      $display("code_%0d = %0d", k, result);
    end
    $finish(0);
  end

endmodule
