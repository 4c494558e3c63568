`timescale 1ps/1ps

module replay_tb #(
  parameter logic [6:0] TRIM_C_INIT = 7'd64,
  parameter logic [6:0] TRIM_P_INIT = 7'd64
);

  logic [8:0]  din = '0;
  logic [31:0] control;
  logic [15:0] status;

  string       path;
  longint      stop;
  longint      when;
  logic [8:0]  value;
  int          file;
  int          count;
  int          line;

  acacolumnsar_cosim #(
    .TRIM_C_INIT(TRIM_C_INIT),
    .TRIM_P_INIT(TRIM_P_INIT)
  ) sequencer (
    .din     (din),
    .control (control),
    .status  (status)
  );

  // outputs as they stand at the end of each time step
  always @(control or status)
    $strobe("out %0d %b %b", $time, control, status);

  initial begin
    if (!$value$plusargs("inputs=%s", path) || !$value$plusargs("stop=%d", stop))
      $fatal(1, "replay_tb needs +inputs=FILE and +stop=PS");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open %s", path);

    // input events, one "time_ps din" line each
    line = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %b\n", when, value);
      line++;
      if (count != 2)
        $fatal(1, "%s line %0d: not an event", path, line);
      if (when < $time)
        $fatal(1, "%s line %0d: time %0d goes back", path, line, when);
      #(when - $time);
      din = value;
    end
    $fclose(file);

    if (stop > $time)
      #(stop - $time);
    #0 $display("end %0d", $time);
    $finish(0);
  end

endmodule
