// Real-number model of the fujord-antsw antenna switch at its 900 MHz carrier.
`timescale 1ps / 1fs

`ifndef ANTSW_MODEL_PARAMS
`define ANTSW_MODEL_PARAMS "antsw_model_tt.svh"
`endif

module antsw_model #(
  parameter int SAMPLES = 32  // samples a carrier period, a multiple of 4
) (
  input  real  tx_a,   // incident waves at 50 Ohm, V
  input  real  ant_a,
  input  real  rx_a,
  output real  tx_b,   // emerging waves at 50 Ohm, V
  output real  ant_b,
  output real  rx_b,
  input  logic tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias
);

  localparam real Pi = 3.14159265358979;
  localparam real Z0 = 50.0;

  typedef enum int {TX, RX, SH} stack_t;
  typedef enum int {OFF, ON} state_t;
  typedef enum int {A, B, N1, N2, N3, N4, G1, G2, G3, B1, B2, B3, DNW, GATE, BIAS, GROUND} node_t;
  typedef enum int {CHANNEL, BLOCK, PLATE, GATE_DRAIN, GATE_SOURCE, JUNCTION_DRAIN, JUNCTION_SOURCE,
                    GATE_BODY, GATE_RESISTOR, BODY_RESISTOR, BIAS_RESISTOR, NODE, WELL, DEEP_WELL,
                    GATE_LINE, BIAS_LINE} kind_t;
  typedef enum int {WIRE_TX_A, WIRE_TX_B, WIRE_RX_A, WIRE_RX_B, WIRE_SH_A, WIRE_SH_B} wire_t;
  typedef enum int {ISOLATE, TRANSMIT, RECEIVE} mode_t;

  // Nodes of the assembly around the three stacks
  localparam int TopTx = 0, TopTxA = 1, TopAntT = 2, TopAnt = 3, TopAntR = 4, TopRxA = 5,
                 TopRx = 6, TopRxS = 7, TopShB = 8, TopNodes = 9;
  localparam int StackNodes = 15, Branches = 96, Junctions = 10;
  localparam int Work = 16;

  // CORNER PARAMETERS
  // Filled from the generated include by the tasks below.
  string corner_name = "none";
  real   carrier = 0.0;            // Hz
  real   supply = 0.0;             // V
  real   inductance = 0.0;         // off-core matching inductor, H
  real   quality = 0.0;
  real   wire_ohm [0:5];
  real   threshold [0:2];          // V, conduction onset of each stack's devices
  real   level [0:2][0:1][0:14];   // DC level of each stack node in each state, V
  real   cubic = 0.0;              // a3 on the ANT voltage, 1/V^2
  int    branch_count [0:2];
  int    branch_first [0:2][0:Branches-1];
  int    branch_second [0:2][0:Branches-1];
  real   branch_g [0:2][0:1][0:Branches-1];  // S
  real   branch_c [0:2][0:1][0:Branches-1];  // F

  task automatic corner(input string name, input real frequency, input real vdd);
    corner_name = name;
    carrier = frequency;
    supply = vdd;
  endtask

  task automatic inductor(input real henry, input real q);
    inductance = henry;
    quality = q;
  endtask

  task automatic wiring(input wire_t which, input real ohm);
    wire_ohm[which] = ohm;
  endtask

  task automatic conduction_onset(input stack_t stack, input real vth);
    threshold[stack] = vth;
  endtask

  task automatic dc_level(input stack_t stack, input state_t state, input node_t node, input real volts);
    level[stack][state][node] = volts;
  endtask

  task automatic cubic_term(input real a3);
    cubic = a3;
  endtask

  // The schematic of one stack, as the two ends of each named branch
  task automatic ends(input kind_t kind, input int k, output node_t first, output node_t second);
    node_t drain, source, gate, body;
    drain = node_t'(N1 + k - 1);   // device k runs from node k to node k + 1
    source = node_t'(N1 + k);
    gate = node_t'(G1 + k - 1);
    body = node_t'(B1 + k - 1);
    second = GROUND;
    case (kind)
      CHANNEL:         begin first = drain; second = source; end
      BLOCK:           begin first = (k == 1) ? A : N4; second = (k == 1) ? N1 : B; end
      PLATE:           first = (k == 1) ? A : B;
      GATE_DRAIN:      begin first = gate; second = drain; end
      GATE_SOURCE:     begin first = gate; second = source; end
      JUNCTION_DRAIN:  begin first = body; second = drain; end
      JUNCTION_SOURCE: begin first = body; second = source; end
      GATE_BODY:       begin first = gate; second = body; end
      GATE_RESISTOR:   begin first = gate; second = GATE; end
      BODY_RESISTOR:   first = body;
      BIAS_RESISTOR:   begin first = drain; second = BIAS; end
      NODE:            first = drain;
      WELL:            begin first = body; second = DNW; end
      DEEP_WELL:       first = DNW;
      GATE_LINE:       first = GATE;
      default:         first = BIAS;
    endcase
  endtask

  task automatic coupling(input stack_t stack, input state_t state, input node_t first, input node_t second,
                          input real g, input real c);
    int index = -1;
    for (int i = 0; i < branch_count[stack]; i++)
      if (branch_first[stack][i] == first && branch_second[stack][i] == second) index = i;
    if (index < 0) begin
      if (branch_count[stack] == Branches) $fatal(1, "antsw_model: more than %0d branches", Branches);
      index = branch_count[stack];
      branch_count[stack] = index + 1;
      branch_first[stack][index] = first;
      branch_second[stack][index] = second;
      branch_g[stack][OFF][index] = 0.0;
      branch_c[stack][OFF][index] = 0.0;
      branch_g[stack][ON][index] = 0.0;
      branch_c[stack][ON][index] = 0.0;
    end
    branch_g[stack][state][index] = g;
    branch_c[stack][state][index] = c;
  endtask

  task automatic element(input stack_t stack, input state_t state, input kind_t kind, input int k,
                         input real g, input real c);
    node_t first, second;
    ends(kind, k, first, second);
    coupling(stack, state, first, second, g, c);
  endtask

  // COMPLEX LINEAR ALGEBRA
  // One work system (matrix and right-hand sides) solved in place by Gaussian
  // elimination with partial pivoting.
  real wr [0:Work-1][0:Work-1], wi [0:Work-1][0:Work-1];
  real xr [0:Work-1][0:3], xi [0:Work-1][0:3];

  task automatic solve_system(input int size, input int columns);
    int  pivot;
    real best, dr, di, fr, fi, tr, ti, ar, ai;
    for (int p = 0; p < size; p++) begin
      pivot = p;
      best = wr[p][p] * wr[p][p] + wi[p][p] * wi[p][p];
      for (int i = p + 1; i < size; i++)
        if (wr[i][p] * wr[i][p] + wi[i][p] * wi[i][p] > best) begin
          pivot = i;
          best = wr[i][p] * wr[i][p] + wi[i][p] * wi[i][p];
        end
      if (best == 0.0) $fatal(1, "antsw_model: singular network");
      if (pivot != p) begin
        for (int j = 0; j < size; j++) begin
          tr = wr[p][j];
          ti = wi[p][j];
          wr[p][j] = wr[pivot][j]; wi[p][j] = wi[pivot][j];
          wr[pivot][j] = tr; wi[pivot][j] = ti;
        end
        for (int k = 0; k < columns; k++) begin
          tr = xr[p][k];
          ti = xi[p][k];
          xr[p][k] = xr[pivot][k]; xi[p][k] = xi[pivot][k];
          xr[pivot][k] = tr; xi[pivot][k] = ti;
        end
      end
      // 1 / pivot
      dr = wr[p][p] / best;
      di = -wi[p][p] / best;
      for (int i = p + 1; i < size; i++) begin
        fr = wr[i][p] * dr - wi[i][p] * di;
        fi = wr[i][p] * di + wi[i][p] * dr;
        if (fr == 0.0 && fi == 0.0) continue;
        for (int j = p; j < size; j++) begin
          wr[i][j] -= fr * wr[p][j] - fi * wi[p][j];
          wi[i][j] -= fr * wi[p][j] + fi * wr[p][j];
        end
        for (int k = 0; k < columns; k++) begin
          xr[i][k] -= fr * xr[p][k] - fi * xi[p][k];
          xi[i][k] -= fr * xi[p][k] + fi * xr[p][k];
        end
      end
    end
    for (int p = size - 1; p >= 0; p--) begin
      best = wr[p][p] * wr[p][p] + wi[p][p] * wi[p][p];
      dr = wr[p][p] / best;
      di = -wi[p][p] / best;
      for (int k = 0; k < columns; k++) begin
        ar = xr[p][k];
        ai = xi[p][k];
        for (int j = p + 1; j < size; j++) begin
          ar -= wr[p][j] * xr[j][k] - wi[p][j] * xi[j][k];
          ai -= wr[p][j] * xi[j][k] + wi[p][j] * xr[j][k];
        end
        xr[p][k] = ar * dr - ai * di;
        xi[p][k] = ar * di + ai * dr;
      end
    end
  endtask

  // LOSS BUDGET GROUPS
  // The budget makes one group of elements ideal at a time: a channel or a
  // blocking capacitor shorted, a capacitance or a resistor removed.
  typedef enum int {NO_GROUP, ON_RESISTANCE, OFF_CAPACITANCE, JUNCTION_WELL, BLOCKING, INDUCTOR_LOSS,
                    RESISTORS, WIRING} group_t;
  group_t ideal = NO_GROUP;

  function automatic bit joins(input int i, input int j, input int first, input int second);
    return (i == first && j == second) || (i == second && j == first);
  endfunction

  function automatic bit is_device_node(input int node);
    return node >= N1 && node <= N4;
  endfunction

  function automatic bit is_body(input int node);
    return node >= B1 && node <= B3;
  endfunction

  task automatic make_ideal(input stack_t stack, input real s, input int i, input int j,
                            inout real g, inout real b);
    bit channel = is_device_node(i) && is_device_node(j) && (i - j == 1 || j - i == 1);
    case (ideal)
      ON_RESISTANCE:   if (channel && stack == TX && s > 0.0) g = 1.0e3;
      OFF_CAPACITANCE: if (channel && stack == RX && s == 0.0) b = 0.0;
      JUNCTION_WELL:
        if ((is_body(i) && (is_device_node(j) || j == DNW)) || (is_body(j) && (is_device_node(i) || i == DNW)) ||
            (j == GROUND && (i == DNW || is_device_node(i))))
          b = 0.0;
      BLOCKING:
        if (joins(i, j, A, N1) || joins(i, j, N4, B)) b = b * 1.0e6;
        else if (j == GROUND && (i == A || i == B)) b = 0.0;
      RESISTORS:
        if ((i >= G1 && i <= G3 && j == GATE) || (is_body(i) && j == GROUND) ||
            (is_device_node(i) && j == BIAS) || (i == DNW && j == GROUND))
          g = 0.0;
      default: ;
    endcase
  endtask

  // STACK NETWORK
  // Every branch moves from its off to its on value with the stack's
  // conduction s, and has the admittance g + j omega c at the carrier.
  real stack_r [0:2][0:StackNodes-1][0:StackNodes-1], stack_i [0:2][0:StackNodes-1][0:StackNodes-1];

  task automatic stack_matrix(input stack_t stack, input real s);
    real omega = 2.0 * Pi * carrier;
    for (int i = 0; i < StackNodes; i++)
      for (int j = 0; j < StackNodes; j++) begin
        stack_r[stack][i][j] = 0.0;
        stack_i[stack][i][j] = 0.0;
      end
    for (int n = 0; n < branch_count[stack]; n++) begin
      int  i = branch_first[stack][n], j = branch_second[stack][n];
      real g = branch_g[stack][OFF][n] + s * (branch_g[stack][ON][n] - branch_g[stack][OFF][n]);
      real b = omega * (branch_c[stack][OFF][n] + s * (branch_c[stack][ON][n] - branch_c[stack][OFF][n]));
      if (ideal != NO_GROUP) make_ideal(stack, s, i, j, g, b);
      stack_r[stack][i][i] += g; stack_i[stack][i][i] += b;
      if (j != GROUND) begin
        stack_r[stack][j][j] += g; stack_i[stack][j][j] += b;
        stack_r[stack][i][j] -= g; stack_i[stack][i][j] -= b;
        stack_r[stack][j][i] -= g; stack_i[stack][j][i] -= b;
      end
    end
  endtask

  // Two-port at A and B with the inner nodes eliminated: Y_ee - Y_ei Y_ii^-1 Y_ie
  real port_r [0:2][0:1][0:1], port_i [0:2][0:1][0:1];

  task automatic stack_two_port(input stack_t stack);
    localparam int Inner = StackNodes - 2;
    for (int i = 0; i < Inner; i++) begin
      for (int j = 0; j < Inner; j++) begin
        wr[i][j] = stack_r[stack][i + 2][j + 2];
        wi[i][j] = stack_i[stack][i + 2][j + 2];
      end
      for (int k = 0; k < 2; k++) begin
        xr[i][k] = stack_r[stack][i + 2][k];
        xi[i][k] = stack_i[stack][i + 2][k];
      end
    end
    solve_system(Inner, 2);
    for (int e = 0; e < 2; e++)
      for (int k = 0; k < 2; k++) begin
        real ar = stack_r[stack][e][k], ai = stack_i[stack][e][k];
        for (int i = 0; i < Inner; i++) begin
          ar -= stack_r[stack][e][i + 2] * xr[i][k] - stack_i[stack][e][i + 2] * xi[i][k];
          ai -= stack_r[stack][e][i + 2] * xi[i][k] + stack_i[stack][e][i + 2] * xr[i][k];
        end
        port_r[stack][e][k] = ar;
        port_i[stack][e][k] = ai;
      end
  endtask

  // Inner node voltages of a stack from its port voltages: Y_ii V_i = -Y_ie V_e
  real vr [0:2][0:StackNodes-1], vi [0:2][0:StackNodes-1];

  task automatic stack_voltages(input stack_t stack, input real ar, input real ai, input real br, input real bi);
    localparam int Inner = StackNodes - 2;
    for (int i = 0; i < Inner; i++) begin
      for (int j = 0; j < Inner; j++) begin
        wr[i][j] = stack_r[stack][i + 2][j + 2];
        wi[i][j] = stack_i[stack][i + 2][j + 2];
      end
      xr[i][0] = -(stack_r[stack][i + 2][A] * ar - stack_i[stack][i + 2][A] * ai
                   + stack_r[stack][i + 2][B] * br - stack_i[stack][i + 2][B] * bi);
      xi[i][0] = -(stack_r[stack][i + 2][A] * ai + stack_i[stack][i + 2][A] * ar
                   + stack_r[stack][i + 2][B] * bi + stack_i[stack][i + 2][B] * br);
    end
    solve_system(Inner, 1);
    vr[stack][A] = ar; vi[stack][A] = ai;
    vr[stack][B] = br; vi[stack][B] = bi;
    for (int i = 0; i < Inner; i++) begin
      vr[stack][i + 2] = xr[i][0];
      vi[stack][i + 2] = xi[i][0];
    end
  endtask

  // ASSEMBLY NETWORK
  //   TX -rw- [TX stack] -rw- ANT -rw- [RX stack] -rw- RX -rw- [shunt stack] -rw- ground
  //   ANT: inductor to ground, r = omega L / Q at the carrier
  // Ports TX, ANT and RX are closed in Z0 except where a load admittance is given.
  task automatic assembly(input real load_g, input real load_b);
    real omega = 2.0 * Pi * carrier;
    real lr = (ideal == INDUCTOR_LOSS) ? 0.0 : omega * inductance / quality, lx = omega * inductance;
    int  port_a [0:2] = '{TopTxA, TopAntR, TopRxS};
    int  port_b [0:2] = '{TopAntT, TopRxA, TopShB};
    for (int i = 0; i < TopNodes; i++)
      for (int j = 0; j < TopNodes; j++) begin
        wr[i][j] = 0.0;
        wi[i][j] = 0.0;
      end
    resistor(TopTx, TopTxA, wire_ohm[WIRE_TX_A]);
    resistor(TopAnt, TopAntT, wire_ohm[WIRE_TX_B]);
    resistor(TopAnt, TopAntR, wire_ohm[WIRE_RX_A]);
    resistor(TopRx, TopRxA, wire_ohm[WIRE_RX_B]);
    resistor(TopRx, TopRxS, wire_ohm[WIRE_SH_A]);
    resistor(TopShB, -1, wire_ohm[WIRE_SH_B]);
    wr[TopAnt][TopAnt] += lr / (lr * lr + lx * lx);
    wi[TopAnt][TopAnt] -= lx / (lr * lr + lx * lx);
    for (int s = 0; s < 3; s++) begin
      int e [0:1] = '{port_a[s], port_b[s]};
      for (int m = 0; m < 2; m++)
        for (int n = 0; n < 2; n++) begin
          wr[e[m]][e[n]] += port_r[s][m][n];
          wi[e[m]][e[n]] += port_i[s][m][n];
        end
    end
    wr[TopTx][TopTx] += 1.0 / Z0;
    wr[TopRx][TopRx] += 1.0 / Z0;
    wr[TopAnt][TopAnt] += load_g;
    wi[TopAnt][TopAnt] += load_b;
  endtask

  task automatic resistor(input int first, input int second, input real ohm);
    if (ideal == WIRING) ohm = 1.0e-6;
    wr[first][first] += 1.0 / ohm;
    if (second >= 0) begin
      wr[second][second] += 1.0 / ohm;
      wr[first][second] -= 1.0 / ohm;
      wr[second][first] -= 1.0 / ohm;
    end
  endtask

  // SCATTERING AND PORT TRANSFERS
  // S at the three ports (0 TX, 1 ANT, 2 RX), then the load at ANT closed as
  // a wave: a_ant = ant_a + gamma b_ant.
  real gamma_r = 0.0, gamma_i = 0.0;
  real s_r [0:2][0:2], s_i [0:2][0:2];
  real h_r [0:3][0:2], h_i [0:3][0:2];  // outputs tx_b, ant_b, rx_b, v_ant from inputs tx_a, ant_a, rx_a

  task automatic scattering();
    int port [0:2] = '{TopTx, TopAnt, TopRx};
    assembly(1.0 / Z0, 0.0);
    for (int i = 0; i < TopNodes; i++)
      for (int k = 0; k < 3; k++) begin
        xr[i][k] = (i == port[k]) ? 2.0 / Z0 : 0.0;
        xi[i][k] = 0.0;
      end
    solve_system(TopNodes, 3);
    for (int m = 0; m < 3; m++)
      for (int k = 0; k < 3; k++) begin
        s_r[m][k] = xr[port[m]][k] - ((m == k) ? 1.0 : 0.0);
        s_i[m][k] = xi[port[m]][k];
      end
  endtask

  task automatic transfers();
    real dr, di, den, kr, ki;
    // 1 / (1 - gamma S_aa)
    dr = 1.0 - (gamma_r * s_r[1][1] - gamma_i * s_i[1][1]);
    di = -(gamma_r * s_i[1][1] + gamma_i * s_r[1][1]);
    den = dr * dr + di * di;
    kr = dr / den;
    ki = -di / den;
    for (int k = 0; k < 3; k++) begin
      h_r[1][k] = s_r[1][k] * kr - s_i[1][k] * ki;
      h_i[1][k] = s_r[1][k] * ki + s_i[1][k] * kr;
    end
    for (int m = 0; m < 3; m += 2)
      for (int k = 0; k < 3; k++) begin
        real gr = gamma_r * h_r[1][k] - gamma_i * h_i[1][k];
        real gi = gamma_r * h_i[1][k] + gamma_i * h_r[1][k];
        h_r[m][k] = s_r[m][k] + s_r[m][1] * gr - s_i[m][1] * gi;
        h_i[m][k] = s_i[m][k] + s_r[m][1] * gi + s_i[m][1] * gr;
      end
    // v_ant = ant_a + (1 + gamma) b_ant
    for (int k = 0; k < 3; k++) begin
      h_r[3][k] = ((k == 1) ? 1.0 : 0.0) + (1.0 + gamma_r) * h_r[1][k] - gamma_i * h_i[1][k];
      h_i[3][k] = (1.0 + gamma_r) * h_i[1][k] + gamma_i * h_r[1][k];
    end
  endtask

  // SEQUENCER LINES AND SETTLING
  // Each stack's gate and drain-source levels follow its lines through the
  // corner's resistors and the capacitance at the nodes they charge. The
  // stack conducts in proportion to its V_GS above the devices' threshold.
  localparam real StateStep = 5000.0;   // ps between level updates while they move
  localparam real ConductionStep = 0.01;
  localparam real SettledVolts = 1e-3;

  real tau_gate [0:2], tau_bias [0:2];  // s
  real v_gate [0:2], v_bias [0:2];      // V, present gate and drain-source levels
  real gate_goal [0:2], bias_goal [0:2];  // V, levels that the lines ask for
  real conduction [0:2];                // s of each stack, 0 to 1
  real conduction_used [0:2];           // s of the last network solve
  real state_time = 0.0;                // ps of the last level update
  mode_t mode_now = ISOLATE;            // mode that the lines ask for
  bit  settled = 1'b0;
  int  solves = 0;

  function automatic real gate_target(input stack_t stack);
    logic line = (stack == TX) ? tx_gate : (stack == RX) ? rx_gate : sh_gate;
    return (line === 1'b1) ? level[stack][ON][GATE] : level[stack][OFF][GATE];
  endfunction

  function automatic real bias_target(input stack_t stack);
    logic line = (stack == TX) ? tx_bias : (stack == RX) ? rx_bias : sh_bias;
    return (line === 1'b0) ? level[stack][ON][BIAS] : level[stack][OFF][BIAS];
  endfunction

  function automatic real conduction_of(input stack_t stack);
    real full = level[stack][ON][GATE] - level[stack][ON][BIAS] - threshold[stack];
    real now = v_gate[stack] - v_bias[stack] - threshold[stack];
    if (now <= 0.0) return 0.0;
    if (now >= full) return 1.0;
    return now / full;
  endfunction

  // tau = C / G at the slowest gate node and drain-source node of a stack
  task automatic time_constants(input stack_t stack);
    tau_gate[stack] = 0.0;
    tau_bias[stack] = 0.0;
    for (int node = N1; node <= G3; node++) begin
      real c = 0.0, g = 0.0, tau;
      for (int n = 0; n < branch_count[stack]; n++)
        if (branch_first[stack][n] == node || branch_second[stack][n] == node) begin
          c += 0.5 * (branch_c[stack][OFF][n] + branch_c[stack][ON][n]);
          if (branch_second[stack][n] == GATE || branch_second[stack][n] == BIAS)
            g += 0.5 * (branch_g[stack][OFF][n] + branch_g[stack][ON][n]);
        end
      tau = c / g;
      if (node >= G1 && tau > tau_gate[stack]) tau_gate[stack] = tau;
      if (node <= N4 && tau > tau_bias[stack]) tau_bias[stack] = tau;
    end
  endtask

  // Each stack's two-port is tabulated against s once, so that a moving stack
  // costs an interpolation and not a solve of its inner nodes.
  localparam int Grid = 20;
  real table_r [0:2][0:Grid][0:1][0:1], table_i [0:2][0:Grid][0:1][0:1];

  task automatic tabulate_two_ports();
    for (int s = 0; s < 3; s++)
      for (int g = 0; g <= Grid; g++) begin
        stack_matrix(stack_t'(s), real'(g) / Grid);
        stack_two_port(stack_t'(s));
        for (int m = 0; m < 2; m++)
          for (int n = 0; n < 2; n++) begin
            table_r[s][g][m][n] = port_r[s][m][n];
            table_i[s][g][m][n] = port_i[s][m][n];
          end
      end
  endtask

  task automatic resolve_network();
    for (int s = 0; s < 3; s++) begin
      int  g = (conduction[s] >= 1.0) ? Grid - 1 : $rtoi(conduction[s] * Grid);
      real share = conduction[s] * Grid - g;
      for (int m = 0; m < 2; m++)
        for (int n = 0; n < 2; n++) begin
          port_r[s][m][n] = table_r[s][g][m][n] + share * (table_r[s][g + 1][m][n] - table_r[s][g][m][n]);
          port_i[s][m][n] = table_i[s][g][m][n] + share * (table_i[s][g + 1][m][n] - table_i[s][g][m][n]);
        end
      conduction_used[s] = conduction[s];
    end
    scattering();
    transfers();
    solves++;
  endtask

  // Each level moves toward the goal that its line set at the last update,
  // and the goals are then taken from the lines as they are now.
  task automatic advance_levels();
    real elapsed = ($realtime - state_time) * 1e-12;
    bit  moved = 1'b0;
    state_time = $realtime;
    mode_now = target_mode();
    settled = 1'b1;
    for (int s = 0; s < 3; s++) begin
      v_gate[s] = gate_goal[s] + (v_gate[s] - gate_goal[s]) * $exp(-elapsed / tau_gate[s]);
      v_bias[s] = bias_goal[s] + (v_bias[s] - bias_goal[s]) * $exp(-elapsed / tau_bias[s]);
      gate_goal[s] = gate_target(stack_t'(s));
      bias_goal[s] = bias_target(stack_t'(s));
      if ((v_gate[s] - gate_goal[s]) ** 2 > SettledVolts ** 2) settled = 1'b0;
      else v_gate[s] = gate_goal[s];
      if ((v_bias[s] - bias_goal[s]) ** 2 > SettledVolts ** 2) settled = 1'b0;
      else v_bias[s] = bias_goal[s];
    end
    // Solve again once s has moved by a step, and once more when it stops
    for (int s = 0; s < 3; s++) begin
      conduction[s] = conduction_of(stack_t'(s));
      if ((conduction[s] - conduction_used[s]) ** 2 >= ConductionStep ** 2 ||
          (settled && conduction[s] != conduction_used[s]))
        moved = 1'b1;
    end
    if (moved) resolve_network();
  endtask

  // Starts every level at its final value for the lines at that time
  task automatic settle_now();
    mode_now = target_mode();
    for (int s = 0; s < 3; s++) begin
      gate_goal[s] = gate_target(stack_t'(s));
      bias_goal[s] = bias_target(stack_t'(s));
      v_gate[s] = gate_goal[s];
      v_bias[s] = bias_goal[s];
      conduction[s] = conduction_of(stack_t'(s));
    end
    state_time = $realtime;
    settled = 1'b1;
    resolve_network();
  endtask

  // CUBIC TERM AND POWER LIMIT
  // v_limit of a mode is the ANT peak at which the first junction of any stack
  // loses its reverse bias: its DC reverse bias over its swing per volt at
  // ANT, in that mode's network with a matched load. TX mode is driven from
  // TX, the others from ANT. In TX mode the on stacks count as well as the off
  // RX stack, because the transistor power sweep found a TX well junction to
  // be the first to go forward. In the other modes only the off series stacks
  // count, since the on RX stack rests at zero bias and carries only received
  // signals.
  real v_limit [0:2];
  int  junction_cathode [0:Junctions-1] = '{N1, N2, N2, N3, N3, N4, DNW, DNW, DNW, DNW};
  int  junction_anode [0:Junctions-1] = '{B1, B1, B2, B2, B3, B3, B1, B2, B3, GROUND};

  // Node voltages of every stack for a 1 V incident wave at TX or ANT, with the
  // load at ANT as an admittance
  real ant_r = 0.0, ant_i = 0.0;  // ANT voltage of that solve

  task automatic drive(input int port, input real load_g, input real load_b);
    int  port_a [0:2] = '{TopTxA, TopAntR, TopRxS};
    int  port_b [0:2] = '{TopAntT, TopRxA, TopShB};
    real top_r [0:TopNodes-1], top_i [0:TopNodes-1];
    assembly(load_g, load_b);
    for (int i = 0; i < TopNodes; i++) begin
      xr[i][0] = (i == port) ? 2.0 / Z0 : 0.0;
      xi[i][0] = 0.0;
    end
    solve_system(TopNodes, 1);
    for (int i = 0; i < TopNodes; i++) begin
      top_r[i] = xr[i][0];
      top_i[i] = xi[i][0];
    end
    ant_r = top_r[TopAnt];
    ant_i = top_i[TopAnt];
    for (int s = 0; s < 3; s++)
      stack_voltages(stack_t'(s), top_r[port_a[s]], top_i[port_a[s]], top_r[port_b[s]], top_i[port_b[s]]);
  endtask

  function automatic real swing(input stack_t stack, input int first, input int second);
    real dr = vr[stack][first] - ((second == GROUND) ? 0.0 : vr[stack][second]);
    real di = vi[stack][first] - ((second == GROUND) ? 0.0 : vi[stack][second]);
    return $sqrt(dr * dr + di * di);
  endfunction

  function automatic real reverse_bias(input stack_t stack, input state_t state, input int j);
    return level[stack][state][junction_cathode[j]] -
           ((junction_anode[j] == GROUND) ? 0.0 : level[stack][state][junction_anode[j]]);
  endfunction

  // Sets every stack fully on or off for one mode, leaving the levels alone
  task automatic mode_network(input mode_t mode);
    conduction[TX] = (mode == TRANSMIT) ? 1.0 : 0.0;
    conduction[RX] = (mode == RECEIVE) ? 1.0 : 0.0;
    conduction[SH] = (mode == RECEIVE) ? 0.0 : 1.0;
    for (int s = 0; s < 3; s++) begin
      stack_matrix(stack_t'(s), conduction[s]);
      stack_two_port(stack_t'(s));
      conduction_used[s] = -1.0;
    end
  endtask

  task automatic power_limits();
    for (int m = 0; m < 3; m++) begin
      real ant;
      mode_network(mode_t'(m));
      drive((m == TRANSMIT) ? TopTx : TopAnt, 1.0 / Z0, 0.0);
      ant = $sqrt(ant_r * ant_r + ant_i * ant_i);
      v_limit[m] = 1.0e9;
      for (int s = 0; s < 3; s++) begin
        state_t state = (conduction[s] > 0.0) ? ON : OFF;
        if (m != TRANSMIT && (state == ON || s == SH)) continue;
        for (int j = 0; j < Junctions; j++) begin
          real per_volt = swing(stack_t'(s), junction_cathode[j], junction_anode[j]) / ant;
          real limit = reverse_bias(stack_t'(s), state, j) / per_volt;
          if (limit < v_limit[m]) v_limit[m] = limit;
        end
      end
    end
  endtask

  // Load admittance at ANT from its reflection
  function automatic real load_g();
    real den = (1.0 + gamma_r) ** 2 + gamma_i ** 2;
    return (1.0 - gamma_r * gamma_r - gamma_i * gamma_i) / (Z0 * den);
  endfunction

  function automatic real load_b();
    real den = (1.0 + gamma_r) ** 2 + gamma_i ** 2;
    return -2.0 * gamma_i / (Z0 * den);
  endfunction

  // DEVICE STRESS
  // Peak drain-source and gate-to-drain or source voltage of every device and
  // the least reverse bias of every junction, TX mode with the present load,
  // for an incident wave of the given amplitude at TX. Each peak is the DC
  // difference plus the carrier swing, so it leaves out the harmonics.
  real peak_vds = 0.0, peak_vgate = 0.0, junction_margin = 0.0, peak_ant = 0.0;

  task automatic stress_at(input real amplitude);
    state_t state [0:2];
    real    present [0:2];
    for (int s = 0; s < 3; s++) present[s] = conduction[s];
    mode_network(TRANSMIT);
    drive(TopTx, load_g(), load_b());
    peak_ant = amplitude * $sqrt(ant_r * ant_r + ant_i * ant_i);
    peak_vds = 0.0;
    peak_vgate = 0.0;
    junction_margin = 1.0e9;
    for (int s = 0; s < 3; s++) begin
      state[s] = (conduction[s] > 0.0) ? ON : OFF;
      for (int k = 0; k < 3; k++) begin
        int  drain = N1 + k, source = N1 + k + 1, gate = G1 + k;
        real vds = amplitude * swing(stack_t'(s), drain, source);
        real vgd = (level[s][state[s]][gate] - level[s][state[s]][drain]) ** 2;
        real vgs = (level[s][state[s]][gate] - level[s][state[s]][source]) ** 2;
        vgd = $sqrt(vgd) + amplitude * swing(stack_t'(s), gate, drain);
        vgs = $sqrt(vgs) + amplitude * swing(stack_t'(s), gate, source);
        if (vds > peak_vds) peak_vds = vds;
        if (vgd > peak_vgate) peak_vgate = vgd;
        if (vgs > peak_vgate) peak_vgate = vgs;
      end
      for (int j = 0; j < Junctions; j++) begin
        real margin = reverse_bias(stack_t'(s), state[s], j)
                      - amplitude * swing(stack_t'(s), junction_cathode[j], junction_anode[j]);
        if (margin < junction_margin) junction_margin = margin;
      end
    end
    for (int s = 0; s < 3; s++) conduction[s] = present[s];
    resolve_network();
  endtask

  function automatic mode_t target_mode();
    if (tx_gate === 1'b1 && tx_bias === 1'b0) return TRANSMIT;
    if (rx_gate === 1'b1 && rx_bias === 1'b0) return RECEIVE;
    return ISOLATE;
  endfunction

  // a3 v^3 on the ANT voltage, then the ANT peak held at the mode's limit
  function automatic real ant_voltage(input real v, input real limit);
    real distorted = v + cubic * v * v * v;
    if (distorted > limit) return limit;
    if (distorted < -limit) return -limit;
    return distorted;
  endfunction

  // SAMPLED WAVES
  // The network acts on the carrier, so each transfer H is applied as
  // Re(H) x(t) - Im(H) x(t - T/4). The distortion of the ANT voltage leaves
  // as part of the emerging wave; its reflection from the load is not followed.
  localparam int Quarter = SAMPLES / 4;

  real tx_history [0:Quarter], ant_history [0:Quarter], rx_history [0:Quarter];
  int  newest = 0;
  real v_ant = 0.0;        // ANT voltage, V
  real v_ant_linear = 0.0;
  real sample_time = 0.0;  // ps, of the next sample

  // Written out, because this runs at every sample
  task automatic take_sample();
    real tx_now = tx_a, ant_now = ant_a, rx_now = rx_a, tx_late, ant_late, rx_late;
    int  oldest;
    newest = (newest == Quarter) ? 0 : newest + 1;
    oldest = (newest == Quarter) ? 0 : newest + 1;
    tx_history[newest] = tx_now;
    ant_history[newest] = ant_now;
    rx_history[newest] = rx_now;
    tx_late = tx_history[oldest];
    ant_late = ant_history[oldest];
    rx_late = rx_history[oldest];
    tx_b = h_r[0][0] * tx_now - h_i[0][0] * tx_late + h_r[0][1] * ant_now - h_i[0][1] * ant_late
           + h_r[0][2] * rx_now - h_i[0][2] * rx_late;
    ant_b = h_r[1][0] * tx_now - h_i[1][0] * tx_late + h_r[1][1] * ant_now - h_i[1][1] * ant_late
            + h_r[1][2] * rx_now - h_i[1][2] * rx_late;
    rx_b = h_r[2][0] * tx_now - h_i[2][0] * tx_late + h_r[2][1] * ant_now - h_i[2][1] * ant_late
           + h_r[2][2] * rx_now - h_i[2][2] * rx_late;
    v_ant_linear = h_r[3][0] * tx_now - h_i[3][0] * tx_late + h_r[3][1] * ant_now - h_i[3][1] * ant_late
                   + h_r[3][2] * rx_now - h_i[3][2] * rx_late;
    v_ant = ant_voltage(v_ant_linear, v_limit[mode_now]);
    ant_b = ant_b + (v_ant - v_ant_linear);
  endtask

  // START AND RUN
  real sample_step;  // ps

  task automatic load_parameters();
    for (int s = 0; s < 3; s++) branch_count[s] = 0;
    `include `ANTSW_MODEL_PARAMS
    if (carrier <= 0.0 || supply <= 0.0 || inductance <= 0.0 || quality <= 0.0 || cubic != cubic)
      $fatal(1, "antsw_model: corner parameters missing from %s", `ANTSW_MODEL_PARAMS);
    for (int s = 0; s < 3; s++)
      if (branch_count[s] == 0) $fatal(1, "antsw_model: stack %0d has no branches", s);
  endtask

  // Load reflection at ANT, magnitude below 1 and phase in degrees
  task automatic set_load(input real magnitude, input real degrees);
    gamma_r = magnitude * $cos(degrees * Pi / 180.0);
    gamma_i = magnitude * $sin(degrees * Pi / 180.0);
    if (solves > 0) transfers();
  endtask

  initial begin
    if (SAMPLES % 4 != 0 || SAMPLES < 4) $fatal(1, "antsw_model: SAMPLES must be a multiple of 4");
    tx_b = 0.0;
    ant_b = 0.0;
    rx_b = 0.0;
    for (int i = 0; i <= Quarter; i++) begin
      tx_history[i] = 0.0;
      ant_history[i] = 0.0;
      rx_history[i] = 0.0;
    end
    load_parameters();
    for (int s = 0; s < 3; s++) time_constants(stack_t'(s));
    power_limits();
    tabulate_two_ports();
    sample_step = 1.0e12 / (carrier * SAMPLES);
    // Lines that the sequencer sets at time zero are read once they are there.
    #0.001;
    settle_now();
    sample_time = $realtime;
    fork
      forever begin
        sample_time += sample_step;
        #(sample_time - $realtime);
        take_sample();
      end
      // A line that moves between steps is taken at once.
      forever begin
        @(tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias);
        advance_levels();
      end
      forever begin
        if (settled) @(tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias);
        else #(StateStep);
        advance_levels();
      end
    join
  end

  // REPORT
  function automatic real db(input real power_ratio);
    return 10.0 * $log10(power_ratio);
  endfunction

  function automatic real transfer_db(input int m, input int k);
    return -db(h_r[m][k] * h_r[m][k] + h_i[m][k] * h_i[m][k]);
  endfunction

  // TX loss at the carrier into matched ports, and the share of each group
  // as the loss it costs against the same network with that group ideal. A
  // capacitance that goes also moves the resonance at ANT, so its network is
  // compared at its own best inductor (4 nH to 1 uH, or none).
  task automatic budget();
    real full, part, present [0:2];
    real gamma_saved_r = gamma_r, gamma_saved_i = gamma_i;
    string name [1:7] = '{"ron", "off_capacitance", "junction_well", "blocking", "inductor", "resistors", "wiring"};
    for (int s = 0; s < 3; s++) present[s] = conduction[s];
    gamma_r = 0.0;
    gamma_i = 0.0;
    ideal = NO_GROUP;
    mode_network(TRANSMIT);
    scattering();
    transfers();
    full = transfer_db(1, 0);
    $display("model budget_total_db = %0.5f", full);
    for (int group = ON_RESISTANCE; group <= WIRING; group++) begin
      ideal = group_t'(group);
      mode_network(TRANSMIT);
      scattering();
      transfers();
      part = transfer_db(1, 0);
      if (ideal == OFF_CAPACITANCE || ideal == JUNCTION_WELL || ideal == BLOCKING) begin
        real fitted = inductance;
        for (int step = 0; step <= 80; step++) begin
          inductance = (step == 80) ? 1.0 : 4.0e-9 * 250.0 ** (step / 79.0);
          scattering();
          transfers();
          if (transfer_db(1, 0) < part) part = transfer_db(1, 0);
        end
        inductance = fitted;
      end
      $display("model budget_%s_db = %0.5f", name[group], full - part);
    end
    ideal = NO_GROUP;
    gamma_r = gamma_saved_r;
    gamma_i = gamma_saved_i;
    for (int s = 0; s < 3; s++) conduction[s] = present[s];
    resolve_network();
  endtask

  task automatic report();
    $display("model corner %s, %0d %0d %0d branches in the TX, RX and shunt stacks", corner_name,
             branch_count[TX], branch_count[RX], branch_count[SH]);
    $display("model tau_bias_us = %0.4f %0.4f %0.4f", tau_bias[TX] * 1e6, tau_bias[RX] * 1e6, tau_bias[SH] * 1e6);
    $display("model tau_gate_ns = %0.3f %0.3f %0.3f", tau_gate[TX] * 1e9, tau_gate[RX] * 1e9, tau_gate[SH] * 1e9);
    $display("model v_limit_v = %0.4f %0.4f %0.4f", v_limit[ISOLATE], v_limit[TRANSMIT], v_limit[RECEIVE]);
    $display("model p_limit_dbm = %0.4f", db(v_limit[TRANSMIT] ** 2 * load_g() / 2.0 / 1e-3));
    $display("model ss_tx_ant_db = %0.4f", transfer_db(1, 0));
    $display("model ss_tx_rx_db = %0.4f", transfer_db(2, 0));
    $display("model ss_ant_rx_db = %0.4f", transfer_db(2, 1));
    budget();
  endtask

endmodule
