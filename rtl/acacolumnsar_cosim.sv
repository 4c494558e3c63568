`timescale 1ns/1ps

// Sequencer as seen by ngspice d_cosim through Icarus (ivlng).
//
// | din  | signal  |   | control | signal   |   | status | signal     |
// |------|---------|---|---------|----------|---|--------|------------|
// | 0    | clk     |   | 0       | sample_n |   | 9:0    | code       |
// | 1    | rst_n   |   | 1       | az_n     |   | 10     | code_valid |
// | 2    | pd      |   | 2       | rst_cd_n |   | 11     | busy       |
// | 3    | start   |   | 3       | rst_u_n  |   | 12     | trim_flag  |
// | 5:4  | mode    |   | 4       | rst_cs_n |   | 13     | scan_out   |
// | 6    | dec     |   | 5       | dn       |   | 14     | row_rst    |
// | 7    | scan_in |   | 12:6    | inj_f    |   | 15     | row_tx     |
// | 8    | scan_en |   | 13      | inj_c    |   |        |            |
// |      |         |   | 14      | inj_p    |   |        |            |
// |      |         |   | 15      | en_amp_n |   |        |            |
// |      |         |   | 16      | clk_cmp  |   |        |            |
// |      |         |   | 17      | pd_a     |   |        |            |
// |      |         |   | 24:18   | trim_c   |   |        |            |
// |      |         |   | 31:25   | trim_p   |   |        |            |
//
// The A-element takes the ports in this order and each port from its most
// significant bit down: [din8 .. din0] [control31 .. control0 status15 .. status0].
// The outputs are split in two because the ivlng shim handles at most 32 bits
// a port and silently drops the rest of a wider one.
module acacolumnsar_cosim #(
  parameter logic [6:0] TRIM_C_INIT = 7'd64,
  parameter logic [6:0] TRIM_P_INIT = 7'd64
) (
  input  logic [8:0]  din,
  output logic [31:0] control,
  output logic [15:0] status
);

  acacolumnsar_seq #(
    .TRIM_C_INIT(TRIM_C_INIT),
    .TRIM_P_INIT(TRIM_P_INIT)
  ) sequencer (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .pd         (din[2]),
    .start      (din[3]),
    .mode       (din[5:4]),
    .dec        (din[6]),
    .scan_in    (din[7]),
    .scan_en    (din[8]),
    .sample_n   (control[0]),
    .az_n       (control[1]),
    .rst_cd_n   (control[2]),
    .rst_u_n    (control[3]),
    .rst_cs_n   (control[4]),
    .dn         (control[5]),
    .inj_f      (control[12:6]),
    .inj_c      (control[13]),
    .inj_p      (control[14]),
    .en_amp_n   (control[15]),
    .clk_cmp    (control[16]),
    .pd_a       (control[17]),
    .trim_c     (control[24:18]),
    .trim_p     (control[31:25]),
    .code       (status[9:0]),
    .code_valid (status[10]),
    .busy       (status[11]),
    .trim_flag  (status[12]),
    .scan_out   (status[13]),
    .row_rst    (status[14]),
    .row_tx     (status[15])
  );

endmodule
