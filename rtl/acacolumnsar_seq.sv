`timescale 1ns/1ps

module acacolumnsar_seq #(
  parameter logic [6:0] TRIM_C_INIT = 7'd64,
  parameter logic [6:0] TRIM_P_INIT = 7'd64,
  parameter logic [9:0] DARK_CODE_TARGET = 10'd8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       start,
  input  logic [1:0] mode,
  input  logic       dec,
  input  logic       scan_in,
  input  logic       scan_en,
  output logic [9:0] code,
  output logic       code_valid,
  output logic       busy,
  output logic       trim_flag,
  output logic       scan_out,
  output logic       row_rst,
  output logic       row_tx,
  output logic       sample_n,
  output logic       az_n,
  output logic       rst_cd_n,
  output logic       rst_u_n,
  output logic       rst_cs_n,
  output logic       dn,
  output logic [6:0] inj_f,
  output logic       inj_c,
  output logic       inj_p,
  output logic       en_amp_n,
  output logic       clk_cmp,
  output logic       pd_a,
  output logic [6:0] trim_c,
  output logic [6:0] trim_p
);

  localparam logic [1:0] MODE_CONVERT = 2'd0;
  localparam logic [1:0] MODE_CALIBRATE = 2'd1;
  localparam int WAKE_CYCLES = 25;
  localparam int CONV_CYCLES = 40;
  localparam int LAST_ANALOG_CYCLE = 28;
  localparam int LAST_TRIAL_CYCLE = 38;
  localparam int DARK_FRAMES = 3;
  localparam int TRIAL_FRAMES = 8;

  // Pedestal trim offsets of the coarse trials, -1, 0, +1 and +2 codes in turn,
  // three bits each from the right. It is a flat vector because Icarus takes
  // no array parameters.
  localparam logic [11:0] DITHER = {3'd2, 3'd1, 3'd0, 3'b111};

  typedef enum logic [1:0] {IDLE, WAKE, CONV} phase_t;
  typedef enum logic {STAGE_PEDESTAL, STAGE_COARSE} stage_t;

  // dn source for the coming clock-high half
  typedef enum logic [1:0] {DN_LOW, DN_HIGH, DN_COARSE, DN_FINE} dn_source_t;

  logic              awake;
  logic              live;
  logic              accept;

  phase_t            phase, next_phase;
  logic [5:0]        cycle, next_cycle;
  logic              wake_pending, next_wake_pending;
  logic              next_analog;

  logic [3:0]        coarse_steps;
  logic              coarse_stop;
  logic signed [8:0] fine_position;
  logic [9:0]        code_reg;
  logic              valid_reg;
  logic [6:0]        trim_c_reg;
  logic [6:0]        trim_p_reg;

  logic              busy_reg;
  logic              row_rst_reg;
  logic              sample_reg;
  logic              az_reg;
  logic              rst_cd_reg;
  logic              rst_u_reg;
  logic              en_amp_reg;
  logic              strobe_reg;

  logic [6:0]        inj_f_next;
  logic              inj_c_next;
  logic              inj_p_next;
  dn_source_t        dn_source_next;

  logic [6:0]        inj_f_window;
  logic              inj_c_window;
  logic              inj_p_window;
  logic              hold_cs_window;
  dn_source_t        dn_source;
  logic              coarse_stop_late;
  logic              az_tail;
  logic              rst_u_cut;
  logic              row_tx_reg;
  logic              dn_select;

  logic              calibrating;
  logic              next_calibrating;
  stage_t            stage;
  logic [2:0]        search_bit;
  logic [2:0]        frame_count;
  logic [6:0]        pedestal_code;
  logic [1:0]        dark_votes;
  logic signed [9:0] reference_result;
  logic signed [9:0] difference_sum;
  logic              trial_frame;
  logic              frame_end;
  logic              last_frame;
  logic              frame_restart;
  logic              bit_done;
  logic              keep_bit;
  logic [6:0]        search_code;
  logic [6:0]        decided_code;
  logic [6:0]        lower_bit;

  // sequence state
  // A start is taken when idle or in cycle 39 of a conversion, so conversions
  // can follow each other every 40 cycles. A calibration ignores every start
  // until busy falls, and scan-mode starts are ignored until the chain is built.
  assign accept = start && (mode == MODE_CONVERT || mode == MODE_CALIBRATE) &&
                  ((phase == IDLE) ||
                   (phase == CONV && cycle == 6'(CONV_CYCLES - 1) && !calibrating));

  assign frame_end     = calibrating && (phase == CONV) && (cycle == 6'(CONV_CYCLES - 1));
  assign last_frame    = (stage == STAGE_COARSE) && (search_bit == 3'd0) &&
                         (frame_count == 3'(TRIAL_FRAMES - 1));
  assign frame_restart = frame_end && !last_frame && !pd;
  assign trial_frame   = calibrating && (stage == STAGE_COARSE);

  always_comb begin
    next_calibrating = calibrating;
    if (pd)
      next_calibrating = 1'b0;
    else if (accept)
      next_calibrating = (mode == MODE_CALIBRATE);
    else if (frame_end && last_frame)
      next_calibrating = 1'b0;
  end

  always_comb begin
    next_phase        = phase;
    next_cycle        = cycle + 6'd1;
    next_wake_pending = wake_pending;
    if (pd) begin
      next_phase        = IDLE;
      next_cycle        = '0;
      next_wake_pending = 1'b1;
    end else if (accept) begin
      next_phase = phase_t'(wake_pending ? WAKE : CONV);
      next_cycle = '0;
    end else begin
      case (phase)
        WAKE:
          if (cycle == 6'(WAKE_CYCLES - 1)) begin
            next_phase        = CONV;
            next_cycle        = '0;
            next_wake_pending = 1'b0;
          end
        CONV:
          if (cycle == 6'(CONV_CYCLES - 1)) begin
            next_phase = phase_t'(frame_restart ? CONV : IDLE);
            next_cycle = '0;
          end
        default: next_cycle = '0;
      endcase
    end
  end

  assign next_analog = (next_phase == CONV) &&
                       ((next_cycle <= 6'(LAST_ANALOG_CYCLE)) ||
                        (trial_frame && next_cycle <= 6'(LAST_TRIAL_CYCLE)));

  // Level controls come straight from flops decoded one cycle ahead, so no
  // counter decode can glitch a switch during a conversion. Calibration frames
  // keep row_rst and row_tx low, because the column is held at vref and a
  // pixel pulsed then would lose its charge for nothing.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= IDLE;
      cycle        <= '0;
      wake_pending <= 1'b1;
      busy_reg     <= 1'b0;
      row_rst_reg  <= 1'b0;
      sample_reg   <= 1'b1;
      az_reg       <= 1'b0;
      rst_cd_reg   <= 1'b1;
      rst_u_reg    <= 1'b1;
      en_amp_reg   <= 1'b0;
      strobe_reg   <= 1'b0;
    end else begin
      phase        <= next_phase;
      cycle        <= next_cycle;
      wake_pending <= next_wake_pending;
      busy_reg     <= (next_phase != IDLE);
      row_rst_reg  <= (next_phase == CONV) && (next_cycle <= 6'd4) && !next_calibrating;
      sample_reg   <= !next_analog || (next_cycle <= 6'd5);
      az_reg       <= (next_phase == WAKE) || ((next_phase == CONV) && (next_cycle <= 6'd4));
      rst_cd_reg   <= !next_analog || (next_cycle <= 6'd4);
      rst_u_reg    <= !next_analog || (next_cycle <= 6'd1);
      en_amp_reg   <= (next_phase == WAKE) || next_analog;
      strobe_reg   <= (next_phase == CONV) &&
                      ((next_cycle >= 6'd9 && next_cycle <= 6'd16) ||
                       (next_cycle >= 6'd19 && next_cycle <= 6'd27) ||
                       (trial_frame && next_cycle >= 6'd32 && next_cycle <= 6'(LAST_TRIAL_CYCLE)));
    end
  end

  // coarse count, fine position and result
  function automatic logic signed [8:0] fine_step(input logic [5:0] step_cycle);
    case (step_cycle)
      6'd20:   return 9'sd32;
      6'd21:   return 9'sd16;
      6'd22:   return 9'sd8;
      6'd23:   return 9'sd4;
      6'd24:   return 9'sd2;
      default: return 9'sd1;
    endcase
  endfunction

  function automatic logic signed [8:0] trial_step(input logic [5:0] step_cycle);
    case (step_cycle)
      6'd33:   return 9'sd16;
      6'd34:   return 9'sd8;
      6'd35:   return 9'sd4;
      6'd36:   return 9'sd2;
      default: return 9'sd1;
    endcase
  endfunction

  function automatic logic [9:0] clamp_code(input logic [3:0] steps,
                                            input logic signed [8:0] position,
                                            input logic last_decision);
    logic signed [11:0] sum;
    sum = 12'sd112 * $signed({1'b0, steps}) + 12'(position) + $signed({11'd0, last_decision}) - 12'sd1;
    if (sum < 0)
      return 10'd0;
    else if (sum > 12'sd1023)
      return 10'd1023;
    else
      return sum[9:0];
  endfunction

  // code_valid rises in cycle 28 and holds until the next start is taken.
  // Calibration frames leave code at the last conversion result and
  // code_valid low, because a calibration start clears it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse_steps  <= '0;
      coarse_stop   <= 1'b0;
      fine_position <= 9'sd64;
      code_reg      <= '0;
      valid_reg     <= 1'b0;
    end else if (pd || accept) begin
      coarse_steps  <= '0;
      coarse_stop   <= 1'b0;
      fine_position <= 9'sd64;
      valid_reg     <= 1'b0;
    end else if (frame_restart) begin
      coarse_steps  <= '0;
      coarse_stop   <= 1'b0;
      fine_position <= 9'sd64;
    end else if (phase == CONV) begin
      if (cycle >= 6'd9 && cycle <= 6'd16) begin
        if (!dec)
          coarse_stop <= 1'b1;
        else if (!coarse_stop)
          coarse_steps <= coarse_steps + 4'd1;
      end
      if (cycle >= 6'd19 && cycle <= 6'd26)
        fine_position <= dec ? fine_position + fine_step(cycle + 6'd1)
                             : fine_position - fine_step(cycle + 6'd1);
      if (trial_frame && cycle >= 6'd32 && cycle <= 6'd37)
        fine_position <= dec ? fine_position + trial_step(cycle + 6'd1)
                             : fine_position - trial_step(cycle + 6'd1);
      if (cycle == 6'd27 && !calibrating) begin
        code_reg  <= clamp_code(coarse_steps, fine_position, dec);
        valid_reg <= 1'b1;
      end
    end
  end

  // trim search
  function automatic logic [6:0] dithered(input logic [6:0] base, input logic [1:0] index);
    logic signed [8:0] sum;
    sum = $signed({2'b00, base}) + 9'($signed(DITHER[3 * index +: 3]));
    if (sum < 0)
      return 7'd0;
    else if (sum > 9'sd127)
      return 7'd127;
    else
      return sum[6:0];
  endfunction

  assign search_code  = (stage == STAGE_PEDESTAL) ? trim_p_reg : trim_c_reg;
  assign lower_bit    = 7'd1 << (search_bit - 3'd1);
  assign bit_done     = (stage == STAGE_PEDESTAL) ? (frame_count == 3'(DARK_FRAMES - 1))
                                                  : (frame_count == 3'(TRIAL_FRAMES - 1));

  // A negative sum means that the DAC sat lower after the coarse step and the
  // 112 LSB of pull-ups than before, so the coarse step is too large.
  assign keep_bit     = (stage == STAGE_PEDESTAL) ? (dark_votes >= 2'd2) : !difference_sum[9];
  assign decided_code = keep_bit ? search_code : (search_code & ~(7'd1 << search_bit));

  // The trial codes are written at the edge that starts a frame, while the
  // ci-cells are still held in reset. A pd leaves both trims at the codes
  // last written, which are the trial codes of the frame it cut short.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_c_reg       <= TRIM_C_INIT;
      trim_p_reg       <= TRIM_P_INIT;
      calibrating      <= 1'b0;
      stage            <= STAGE_PEDESTAL;
      search_bit       <= 3'd6;
      frame_count      <= '0;
      pedestal_code    <= '0;
      dark_votes       <= '0;
      reference_result <= '0;
      difference_sum   <= '0;
    end else begin
      calibrating <= next_calibrating;

      if (!pd && accept && mode == MODE_CALIBRATE) begin
        stage          <= STAGE_PEDESTAL;
        search_bit     <= 3'd6;
        frame_count    <= '0;
        dark_votes     <= '0;
        difference_sum <= '0;
        trim_p_reg     <= 7'b1000000;
      end else if (!pd && calibrating && phase == CONV) begin

        // dark votes and trial results
        // The trial results use the unclamped fine positions, so the coarse
        // count cancels and a clamp cannot bias the difference.
        if (cycle == 6'd27) begin
          if (stage == STAGE_PEDESTAL)
            dark_votes <= dark_votes +
                          2'(clamp_code(coarse_steps, fine_position, dec) >= DARK_CODE_TARGET);
          else
            reference_result <= 10'(fine_position) + 10'(dec);
        end
        if (cycle == 6'(LAST_TRIAL_CYCLE) && stage == STAGE_COARSE)
          difference_sum <= difference_sum + 10'(fine_position) + 10'(dec) - reference_result;

        // next frame
        if (frame_end) begin
          if (!bit_done) begin
            frame_count <= frame_count + 3'd1;
            if (stage == STAGE_COARSE)
              trim_p_reg <= dithered(pedestal_code, frame_count[1:0] + 2'd1);
          end else begin
            frame_count    <= '0;
            dark_votes     <= '0;
            difference_sum <= '0;
            if (search_bit != 3'd0) begin
              search_bit <= search_bit - 3'd1;
              if (stage == STAGE_PEDESTAL) begin
                trim_p_reg <= decided_code | lower_bit;
              end else begin
                trim_c_reg <= decided_code | lower_bit;
                trim_p_reg <= dithered(pedestal_code, 2'd0);
              end
            end else if (stage == STAGE_PEDESTAL) begin
              stage         <= STAGE_COARSE;
              search_bit    <= 3'd6;
              pedestal_code <= decided_code;
              trim_c_reg    <= 7'b1000000;
              trim_p_reg    <= dithered(decided_code, 2'd0);
            end else begin
              trim_c_reg <= decided_code;
              trim_p_reg <= pedestal_code;
            end
          end
        end
      end
    end
  end

  // injections and dn source of the next cycle
  always_comb begin
    inj_f_next     = '0;
    inj_c_next     = 1'b0;
    inj_p_next     = 1'b0;
    dn_source_next = DN_LOW;
    if (phase == CONV) begin
      case (cycle + 6'd1)
        6'd2, 6'd3: inj_f_next = 7'b1111111;
        6'd8: begin
          inj_p_next     = 1'b1;
          dn_source_next = DN_HIGH;
        end
        6'd10, 6'd11, 6'd12, 6'd13, 6'd14, 6'd15, 6'd16, 6'd17: begin
          inj_c_next     = 1'b1;
          dn_source_next = DN_COARSE;
        end
        6'd18: inj_f_next = 7'b0111000;
        6'd20: begin
          inj_f_next     = 7'b0100000;
          dn_source_next = DN_FINE;
        end
        6'd21: begin
          inj_f_next     = 7'b0010000;
          dn_source_next = DN_FINE;
        end
        6'd22: begin
          inj_f_next     = 7'b0001000;
          dn_source_next = DN_FINE;
        end
        6'd23: begin
          inj_f_next     = 7'b0000100;
          dn_source_next = DN_FINE;
        end
        6'd24: begin
          inj_f_next     = 7'b0000010;
          dn_source_next = DN_FINE;
        end
        6'd25, 6'd26, 6'd27: begin
          inj_f_next     = 7'b0000001;
          dn_source_next = DN_FINE;
        end
        default: ;
      endcase

      // coarse trial
      // The three pull-ups fire in separate cycles because together they sag
      // vb_pu and deliver about 0.9 % less charge.
      if (trial_frame) begin
        case (cycle + 6'd1)
          6'd28: begin
            inj_c_next     = 1'b1;
            dn_source_next = DN_HIGH;
          end
          6'd29: inj_f_next = 7'b1000000;
          6'd30: inj_f_next = 7'b0100000;
          6'd31: inj_f_next = 7'b0010000;
          6'd33: begin
            inj_f_next     = 7'b0010000;
            dn_source_next = DN_FINE;
          end
          6'd34: begin
            inj_f_next     = 7'b0001000;
            dn_source_next = DN_FINE;
          end
          6'd35: begin
            inj_f_next     = 7'b0000100;
            dn_source_next = DN_FINE;
          end
          6'd36: begin
            inj_f_next     = 7'b0000010;
            dn_source_next = DN_FINE;
          end
          6'd37, 6'd38: begin
            inj_f_next     = 7'b0000001;
            dn_source_next = DN_FINE;
          end
          default: ;
        endcase
      end
    end
  end

  // Everything that gates a clock-high pulse or feeds dn changes at the
  // falling edge, so the injections are glitch-free and dn is steady while
  // they are high.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      inj_f_window     <= '0;
      inj_c_window     <= 1'b0;
      inj_p_window     <= 1'b0;
      hold_cs_window   <= 1'b0;
      dn_source        <= DN_LOW;
      coarse_stop_late <= 1'b0;
      az_tail          <= 1'b0;
      rst_u_cut        <= 1'b0;
      row_tx_reg       <= 1'b0;
    end else if (pd) begin
      inj_f_window     <= '0;
      inj_c_window     <= 1'b0;
      inj_p_window     <= 1'b0;
      hold_cs_window   <= 1'b0;
      dn_source        <= DN_LOW;
      coarse_stop_late <= 1'b0;
      az_tail          <= 1'b0;
      rst_u_cut        <= 1'b0;
      row_tx_reg       <= 1'b0;
    end else begin
      inj_f_window     <= inj_f_next;
      inj_c_window     <= inj_c_next;
      inj_p_window     <= inj_p_next;
      hold_cs_window   <= (|inj_f_next) | inj_c_next | inj_p_next;
      dn_source        <= dn_source_next;
      coarse_stop_late <= coarse_stop;
      az_tail          <= (phase == CONV) && (cycle == 6'd4);
      rst_u_cut        <= (phase == CONV) && (cycle == 6'd1);
      row_tx_reg       <= (phase == CONV) && (cycle == 6'd6) && !calibrating;
    end
  end

  // outputs
  always_comb begin
    case (dn_source)
      DN_HIGH:   dn_select = 1'b1;
      DN_COARSE: dn_select = dec & ~coarse_stop_late;
      DN_FINE:   dn_select = dec;
      default:   dn_select = 1'b0;
    endcase
  end

  // A reset holds the column in its wake-up state (resets and auto-zero closed,
  // preamplifier on) straight from rst_n, so no output waits for a clock edge.
  // Only pd powers down.
  assign awake      = ~pd;
  assign live       = awake & rst_n;

  assign row_rst    = live & row_rst_reg;
  assign row_tx     = live & row_tx_reg;
  // The switch and amplifier enables are active low. An output at 0, as every
  // output is before the logic supply or the simulator's logic has settled,
  // then closes the resets instead of leaving the analog nodes floating. In
  // power-down the supply header makes them irrelevant, and they sit at 0.
  assign sample_n   = live & ~sample_reg;
  assign az_n       = live & ~(az_reg | az_tail);
  assign rst_cd_n   = live & ~rst_cd_reg;

  // rst_u opens at the falling edge of cycle 1, half a cycle before the xu
  // lift fires, so no lift charge is lost into a reset switch still closing
  assign rst_u_n    = live & ~(rst_u_reg & ~rst_u_cut);
  assign rst_cs_n   = live & clk & hold_cs_window;
  assign en_amp_n   = live & ~en_amp_reg;
  assign clk_cmp    = live & ~clk & strobe_reg;
  assign inj_f      = {7{live & clk}} & inj_f_window;
  assign inj_c      = live & clk & inj_c_window;
  assign inj_p      = live & clk & inj_p_window;
  assign dn         = live & dn_select;
  assign pd_a       = ~awake;

  assign code       = {10{live}} & code_reg;
  assign code_valid = live & valid_reg;
  assign busy       = live & busy_reg;
  assign trim_c     = {7{awake}} & (rst_n ? trim_c_reg : TRIM_C_INIT);
  assign trim_p     = {7{awake}} & (rst_n ? trim_p_reg : TRIM_P_INIT);
  // during a calibration the flag follows the trial codes
  assign trim_flag  = awake & ((trim_c == 7'd0) | (trim_c == 7'd127) |
                               (trim_p == 7'd0) | (trim_p == 7'd127));

  // scan chain is not built yet
  assign scan_out   = 1'b0;

endmodule
