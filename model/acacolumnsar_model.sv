`timescale 1ns/1ps

module acacolumnsar_model (
  input  logic       sample_n,
  input  logic       az_n,
  input  logic       rst_cd_n,
  input  logic       rst_u_n,
  input  logic       rst_cs_n,
  input  logic       dn,
  input  logic [6:0] inj_f,
  input  logic       inj_c,
  input  logic       inj_p,
  input  logic       en_amp_n,
  input  logic       clk_cmp,
  input  logic       pd_a,
  input  logic [6:0] trim_c,
  input  logic [6:0] trim_p,
  input  real        col,
  output logic       dec
);

  // node order of the capacitor network
  localparam int IN_DAC = 0;
  localparam int XC = 1;
  localparam int XD = 2;
  localparam int XU = 3;
  localparam int NODES = 4;

  // One MIM unit is the 1.53 um square cap_cmim of the cidac_array schematic,
  // 1.5 fF/um2 and 40 aF/um of edge at the kit's typical corner.
  localparam real UNIT = 1.5e-15 * 1.53 * 1.53 + 40.0e-18 * 4.0 * 1.53;

  // unit counts of the cidac_array schematic
  localparam real CSER_C = 855.0 * UNIT;
  localparam real CSER_D = 114.0 * UNIT;
  localparam real CSER_U = 114.0 * UNIT;
  localparam real COUT = 57.0 * UNIT;
  localparam real CNODE_C = 185.0 * UNIT;
  localparam real CNODE_D = 171.0 * UNIT;
  localparam real CNODE_U = 171.0 * UNIT;

  // Routing estimates of the cidac subcircuit. The preamplifier gate on in_dac
  // is left out, because the measured steps already carry it and it moves
  // only the internal node voltages.
  localparam real WIRE_IN = 10.0e-15;
  localparam real WIRE_C = 15.0e-15;
  localparam real WIRE_D = 15.0e-15;
  localparam real WIRE_U = 15.0e-15;

  localparam int PARAMETER_COUNT = 16;

  real    vdd, vcm, alpha;
  real    step_pd_unit_v, step_pu_unit_v;
  real    step_coarse_v [3];
  real    step_pedestal_v [3];
  real    group56_ratio, group112_ratio;
  real    offset_v, noise_v;
  integer seed;
  logic   ready = 1'b0;

  real    capacitance [NODES][NODES];
  real    voltage [NODES];
  logic   forced [NODES];
  real    target [NODES];

  // charge of one firing at its node, coulombs, signed
  real    charge_pd_unit, charge_pu_unit;
  real    charge_coarse [3];
  real    charge_pedestal [3];

  logic   charged_coarse, charged_pedestal;
  logic [6:0] charged_pd, charged_pu;

  real    reset_level;
  real    noise_sample;

  // parameter file

  function automatic logic is_real_text(input string text);
    int position = 0;
    int digits = 0;
    if (text.len() == 0)
      return 1'b0;
    if (text[0] == "+" || text[0] == "-")
      position++;
    while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return position == text.len();
  endfunction

  function automatic logic is_integer_text(input string text);
    int position = 0;
    if (text.len() > 0 && (text[0] == "+" || text[0] == "-"))
      position++;
    if (position == text.len())
      return 1'b0;
    for (int i = position; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9")
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic string parameter_name(input int index);
    case (index)
      0:  return "vdd";
      1:  return "vcm";
      2:  return "alpha";
      3:  return "step_pd_unit_v";
      4:  return "step_pu_unit_v";
      5:  return "step_coarse_0_v";
      6:  return "step_coarse_64_v";
      7:  return "step_coarse_127_v";
      8:  return "step_pedestal_0_v";
      9:  return "step_pedestal_64_v";
      10: return "step_pedestal_127_v";
      11: return "group56_ratio";
      12: return "group112_ratio";
      13: return "offset_v";
      14: return "noise_v";
      15: return "seed";
      default: return "";
    endcase
  endfunction

  function automatic int parameter_index(input string name);
    for (int i = 0; i < PARAMETER_COUNT; i++)
      if (parameter_name(i) == name)
        return i;
    return -1;
  endfunction

  logic given [PARAMETER_COUNT];
  real  number [PARAMETER_COUNT];

  task automatic read_parameters;
    string path, line, name, value, extra;
    int    file, fields, line_number, index;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no parameter file, give +params=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open parameter file %s", path);
    for (int i = 0; i < PARAMETER_COUNT; i++)
      given[i] = 1'b0;

    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      name = "";
      value = "";
      extra = "";
      fields = $sscanf(line, "%s %s %s", name, value, extra);
      if (fields <= 0 || name.len() == 0 || name[0] == "#")
        continue;
      if (fields != 2)
        $fatal(1, "model: %s:%0d: expected a name and a value", path, line_number);
      index = parameter_index(name);
      if (index < 0)
        $fatal(1, "model: %s:%0d: unknown parameter %s", path, line_number, name);
      if (given[index])
        $fatal(1, "model: %s:%0d: parameter %s given twice", path, line_number, name);
      if (name == "seed" ? !is_integer_text(value) : !is_real_text(value))
        $fatal(1, "model: %s:%0d: unreadable value %s of %s", path, line_number, value, name);
      given[index] = 1'b1;
      if (name == "seed")
        void'($sscanf(value, "%d", seed));
      else
        void'($sscanf(value, "%f", number[index]));
    end
    $fclose(file);

    for (int i = 0; i < PARAMETER_COUNT; i++)
      if (!given[i])
        $fatal(1, "model: %s has no %s", path, parameter_name(i));

    vdd = number[parameter_index("vdd")];
    vcm = number[parameter_index("vcm")];
    alpha = number[parameter_index("alpha")];
    step_pd_unit_v = number[parameter_index("step_pd_unit_v")];
    step_pu_unit_v = number[parameter_index("step_pu_unit_v")];
    step_coarse_v[0] = number[parameter_index("step_coarse_0_v")];
    step_coarse_v[1] = number[parameter_index("step_coarse_64_v")];
    step_coarse_v[2] = number[parameter_index("step_coarse_127_v")];
    step_pedestal_v[0] = number[parameter_index("step_pedestal_0_v")];
    step_pedestal_v[1] = number[parameter_index("step_pedestal_64_v")];
    step_pedestal_v[2] = number[parameter_index("step_pedestal_127_v")];
    group56_ratio = number[parameter_index("group56_ratio")];
    group112_ratio = number[parameter_index("group112_ratio")];
    offset_v = number[parameter_index("offset_v")];
    noise_v = number[parameter_index("noise_v")];
  endtask

  // capacitor network

  task automatic build_network;
    for (int i = 0; i < NODES; i++)
      for (int j = 0; j < NODES; j++)
        capacitance[i][j] = 0.0;
    capacitance[IN_DAC][IN_DAC] = CSER_C + CSER_D + CSER_U + COUT + WIRE_IN;
    capacitance[XC][XC] = CSER_C + CNODE_C + WIRE_C;
    capacitance[XD][XD] = CSER_D + CNODE_D + WIRE_D;
    capacitance[XU][XU] = CSER_U + CNODE_U + WIRE_U;
    capacitance[IN_DAC][XC] = -CSER_C;
    capacitance[IN_DAC][XD] = -CSER_D;
    capacitance[IN_DAC][XU] = -CSER_U;
    capacitance[XC][IN_DAC] = -CSER_C;
    capacitance[XD][IN_DAC] = -CSER_D;
    capacitance[XU][IN_DAC] = -CSER_U;
  endtask

  // Solves C_ff dv_f = dq_f - C_fs dv_s for the floating nodes, with the
  // charges added in added_charge and the held nodes moving by held_change.
  // Icarus takes no unpacked arrays as arguments, so the solver works on
  // these module arrays.
  real  added_charge [NODES];
  logic held [NODES];
  real  held_change [NODES];
  real  change [NODES];
  real  matrix [NODES][NODES + 1];
  int   free_node [NODES];

  task automatic solve_network;
    int  count;
    real factor, sum;

    count = 0;
    for (int i = 0; i < NODES; i++) begin
      change[i] = held[i] ? held_change[i] : 0.0;
      if (!held[i]) begin
        free_node[count] = i;
        count++;
      end
    end

    for (int r = 0; r < count; r++) begin
      sum = added_charge[free_node[r]];
      for (int j = 0; j < NODES; j++)
        if (held[j])
          sum -= capacitance[free_node[r]][j] * held_change[j];
      for (int c = 0; c < count; c++)
        matrix[r][c] = capacitance[free_node[r]][free_node[c]];
      matrix[r][count] = sum;
    end

    // symmetric and diagonally dominant, so no pivoting
    for (int p = 0; p < count; p++)
      for (int r = p + 1; r < count; r++) begin
        factor = matrix[r][p] / matrix[p][p];
        for (int c = p; c <= count; c++)
          matrix[r][c] -= factor * matrix[p][c];
      end
    for (int r = count - 1; r >= 0; r--) begin
      sum = matrix[r][count];
      for (int c = r + 1; c < count; c++)
        sum -= matrix[r][c] * change[free_node[c]];
      change[free_node[r]] = sum / matrix[r][r];
    end
  endtask

  task automatic clear_solver;
    for (int i = 0; i < NODES; i++) begin
      added_charge[i] = 0.0;
      held[i] = 1'b0;
      held_change[i] = 0.0;
    end
  endtask

  // in_dac change for one coulomb at a node, every node floating
  task automatic transfer(input int node, output real volts_per_coulomb);
    clear_solver();
    added_charge[node] = 1.0;
    solve_network();
    volts_per_coulomb = change[IN_DAC];
  endtask

  // the caller fills added_charge
  task automatic inject;
    for (int i = 0; i < NODES; i++) begin
      held[i] = forced[i];
      held_change[i] = 0.0;
    end
    solve_network();
    for (int i = 0; i < NODES; i++)
      voltage[i] += change[i];
  endtask

  // Closed switches pull their nodes to their levels, and the floating nodes
  // follow through the series capacitors.
  task automatic apply_switches;
    if (!ready)
      return;
    forced[IN_DAC] = !pd_a && !az_n;
    forced[XC] = !pd_a && !rst_cd_n;
    forced[XD] = !pd_a && !rst_cd_n;
    forced[XU] = !pd_a && !rst_u_n;
    target[IN_DAC] = vcm;
    target[XC] = vdd;
    target[XD] = vdd;
    target[XU] = 0.0;
    clear_solver();
    for (int i = 0; i < NODES; i++) begin
      held[i] = forced[i];
      held_change[i] = forced[i] ? target[i] - voltage[i] : 0.0;
    end
    solve_network();
    for (int i = 0; i < NODES; i++)
      voltage[i] += change[i];
  endtask

  // cell charges

  // quadratic through the steps measured at codes 0, 64 and 127
  function automatic real at_code(input real at_0, input real at_64, input real at_127,
                                  input logic [6:0] code);
    real x;
    x = real'(code);
    return at_0 * (x - 64.0) * (x - 127.0) / (64.0 * 127.0)
         - at_64 * x * (x - 127.0) / (64.0 * 63.0)
         + at_127 * x * (x - 64.0) / (127.0 * 63.0);
  endfunction

  // Pull-ups fired together lose charge to the kick on vb_pu. A lone cell
  // delivers its whole weight, so the curve starts at 1 for no units and runs
  // through the two measured groups, straight on past 112 units.
  function automatic real group_ratio(input int units);
    real n;
    n = real'(units);
    if (units <= 56)
      return 1.0 + (group56_ratio - 1.0) * n / 56.0;
    return group56_ratio + (group112_ratio - group56_ratio) * (n - 56.0) / 56.0;
  endfunction

  // Each measured step becomes a charge at its node through the same network,
  // so a lone firing from the reset state gives back the measured step.
  initial begin
    real to_xc, to_xd, to_xu;

    dec = 1'b0;
    read_parameters();
    build_network();

    transfer(XC, to_xc);
    transfer(XD, to_xd);
    transfer(XU, to_xu);
    charge_pd_unit = -step_pd_unit_v / to_xd;
    charge_pu_unit = step_pu_unit_v / to_xu;
    for (int i = 0; i < 3; i++) begin
      charge_coarse[i] = -step_coarse_v[i] / to_xc;
      charge_pedestal[i] = -step_pedestal_v[i] / to_xd;
    end

    voltage[IN_DAC] = vcm;
    voltage[XC] = vdd;
    voltage[XD] = vdd;
    voltage[XU] = 0.0;
    charged_coarse = 1'b0;
    charged_pedestal = 1'b0;
    charged_pd = '0;
    charged_pu = '0;
    reset_level = col;
    ready = 1'b1;
    apply_switches();
    recharge_cells();
  end

  always @(az_n or rst_cd_n or rst_u_n or pd_a)
    apply_switches();

  // ci-cell capacitors recharge while rst_cs is closed

  task automatic recharge_cells;
    if (ready && !rst_cs_n && !pd_a) begin
      charged_coarse = 1'b1;
      charged_pedestal = 1'b1;
      charged_pd = '1;
      charged_pu = '1;
    end
  endtask

  always @(rst_cs_n or pd_a)
    recharge_cells();

  // firings

  logic [6:0] inj_f_before = '0;

  // every fine line that rises at one edge fires in one group
  always @(inj_f) begin : fine
    logic [6:0] rising;
    int         units;
    int         cells;
    rising = inj_f & ~inj_f_before;
    inj_f_before = inj_f;
    if (ready && !pd_a && rising != '0) begin
      clear_solver();
      units = 0;
      cells = 0;
      for (int k = 0; k < 7; k++)
        if (rising[k]) begin
          if (dn) begin
            if (charged_pd[k])
              added_charge[XD] += real'(1 << k) * charge_pd_unit;
          end else if (charged_pu[k]) begin
            units += 1 << k;
            cells++;
          end
          charged_pd[k] = 1'b0;
          charged_pu[k] = 1'b0;
        end
      if (cells > 1)
        added_charge[XU] = real'(units) * charge_pu_unit * group_ratio(units);
      else
        added_charge[XU] = real'(units) * charge_pu_unit;
      inject();
    end
  end

  // with dn low the coarse and pedestal cells dump their charge to the rail

  always @(posedge inj_c)
    if (ready && !pd_a) begin
      clear_solver();
      if (dn && charged_coarse)
        added_charge[XC] = at_code(charge_coarse[0], charge_coarse[1], charge_coarse[2], trim_c);
      charged_coarse = 1'b0;
      inject();
    end

  always @(posedge inj_p)
    if (ready && !pd_a) begin
      clear_solver();
      if (dn && charged_pedestal)
        added_charge[XD] = at_code(charge_pedestal[0], charge_pedestal[1], charge_pedestal[2], trim_p);
      charged_pedestal = 1'b0;
      inject();
    end

  // input coupling: the column level is kept as the reset level when sampling opens

  always @(sample_n or pd_a or col)
    if (!sample_n && !pd_a)
      reset_level = col;

  function automatic real in_sig;
    if (!sample_n && !pd_a)
      return vcm;
    return vcm - alpha * (reset_level - col);
  endfunction

  // comparator: dec high when the DAC is above the input

  always @(posedge clk_cmp)
    if (ready) begin
      noise_sample = noise_v * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
      if (pd_a || en_amp_n)
        dec = 1'b0;
      else
        dec = (voltage[IN_DAC] - in_sig() - offset_v + noise_sample) > 0.0;
    end

  always @(posedge pd_a)
    dec = 1'b0;

endmodule
