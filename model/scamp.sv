// Real-number model of scamp, the gain stage's charge equation solved once a phase.
`timescale 1ns / 1ps

module scamp #(
  parameter PARAM_FILE = "scamp.par",
  parameter real STEP_NS = 20.0       // output update while settling
) (
  input  logic clk,
  input  logic gsel,
  input  logic g4,
  input  logic pd,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn
);

  localparam int MAX_POINTS = 1024;
  localparam int FIXED_POINT_STEPS = 12;
  localparam real SETTLED_V = 1e-10;
  localparam real PI = 3.14159265358979;

  // ---- PARAMETERS
  real cs, cf, cg1, cg2, cp;          // F
  real cs_bg1, cs_bg2;                // Cs bottom plates to BG1, BG2, F
  real gbw;                           // Hz
  real slew;                          // V/s, differential output
  real vos;                           // OTA input offset, V
  real vocm;                          // output common mode, V
  real table_v [0:MAX_POINTS-1];      // differential output, V
  real table_a [0:MAX_POINTS-1];      // large-signal OTA gain there
  int  points;

  // ---- STATE
  localparam logic [1:0] GAIN8 = 2'd0, GAIN4 = 2'd1, GAIN2 = 2'd2;
  logic gsel_held, g4_held;           // gain pins of the sample being taken
  logic power_down;                   // PD retimed on the falling CLK edge
  real  vod;                          // differential output, V

  initial begin
    vod = 0.0;
    read_params(PARAM_FILE);
  end

  // ---- GAIN FLIP-FLOPS
  // GSEL and G4 are captured during phase 2 and applied from the next
  // phase 1, so a change in phase 1 waits for the end of the following
  // phase 2, and both pins changed in one phase land in one sample. In
  // power-down the phases rest in phase 1 and the flip-flops hold.
  always_ff @(negedge clk)
    if (power_down !== 1'b1) begin
      gsel_held <= gsel;
      g4_held <= g4;
    end

  // G4 selects gain 4 over GSEL.
  function automatic logic [1:0] gain_code(input logic gsel_pin, input logic g4_pin);
    return g4_pin ? GAIN4 : gsel_pin ? GAIN8 : GAIN2;
  endfunction

  // ---- POWER-DOWN
  // PD is retimed on the falling CLK edge. While it is high the stage is
  // parked: no phase 2 amplifies and the outputs sit on vocm, which stands
  // for the VCM pin that the park switches tie them to. The first sample
  // after the release is the one taken in the phase 1 that follows the
  // falling edge that took PD low. The model takes the stage as awake for
  // it; the bias and CMFB recovery of row wake_up is not modelled.
  always_ff @(negedge clk) power_down <= pd;

  // ---- PHASE 1
  // S5 shorts the outputs.
  always @(negedge clk) vod = 0.0;

  // ---- PHASE 2
  // The sample is the input at the end of phase 1. The output slews and
  // settles from zero towards the charge equation's solution until it is
  // within SETTLED_V or the phase ends. Until the gain pins have been
  // captured once, and while parked, there is no sample to amplify.
  always @(posedge clk) begin : amplify
    real start, target, tau;
    logic [1:0] g;
    g = gain_code(gsel_held, g4_held);
    // Icarus 12 reads $isunknown of a concatenation as 1, so each pin is asked alone.
    if (!$isunknown(gsel_held) && !$isunknown(g4_held) && power_down === 1'b0) begin
      start = $realtime;
      target = settled(inp - inn, g);
      tau = 1.0 / (2.0 * PI * gbw * feedback(g));
      while (clk && magnitude(target - vod) > SETTLED_V) begin
        vod = settling(target, ($realtime - start) * 1e-9, tau);
        fork : next_step
          #(STEP_NS) disable next_step;
          @(negedge clk) disable next_step;
        join
      end
    end
  end

  always @(vod or vocm) begin
    outp = vocm + 0.5 * vod;
    outn = vocm - 0.5 * vod;
  end

  // ---- CHARGE EQUATION
  // Cg1 joins Cf at gains 4 and 2, Cg2 at gain 2. A Cg group out of the loop
  // sits on X, and its bottom plate's coupling to Cs's then counts into Cs.
  function automatic real sampling(input logic [1:0] g);
    case (g)
      GAIN8:   return cs + cs_bg1 + cs_bg2;
      GAIN4:   return cs + cs_bg2;
      default: return cs;
    endcase
  endfunction

  function automatic real feedback_cap(input logic [1:0] g);
    case (g)
      GAIN8:   return cf;
      GAIN4:   return cf + cg1;
      default: return cf + cg1 + cg2;
    endcase
  endfunction

  function automatic real feedback(input logic [1:0] g);
    return feedback_cap(g) / (sampling(g) + feedback_cap(g) + cp);
  endfunction

  // G = (Cs/Cfb) / (1 + 1/(A(v) beta)), with the OTA's large-signal gain at
  // the output itself, found by fixed-point steps; the OTA's offset reaches
  // the output as vos / beta.
  function automatic real settled(input real vin, input logic [1:0] g);
    real beta, v;
    beta = feedback(g);
    v = 0.0;
    repeat (FIXED_POINT_STEPS)
      v = ((sampling(g) / feedback_cap(g)) * vin - vos / beta) / (1.0 + 1.0 / (gain_at(v) * beta));
    return v;
  endfunction

  // Single pole with tau = 1 / (2 pi gbw beta), from zero. A step larger
  // than slew * tau first slews until the linear rate falls to the slew rate.
  function automatic real settling(input real target, input real t, input real tau);
    real size, dir, t_slew;
    size = magnitude(target);
    dir = target < 0.0 ? -1.0 : 1.0;
    if (size <= slew * tau)
      return target * (1.0 - $exp(-t / tau));
    t_slew = (size - slew * tau) / slew;
    if (t < t_slew)
      return dir * slew * t;
    return target - dir * slew * tau * $exp(-(t - t_slew) / tau);
  endfunction

  // Linear in the table, held at its ends.
  function automatic real gain_at(input real v);
    int k;
    if (v <= table_v[0]) return table_a[0];
    if (v >= table_v[points-1]) return table_a[points-1];
    k = 1;
    while (table_v[k] < v) k++;
    return table_a[k-1] + (table_a[k] - table_a[k-1]) * (v - table_v[k-1]) / (table_v[k] - table_v[k-1]);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // ---- PARAMETER FILE
  // Lines 'name = value', a gain point as 'gain = vod a', # starts a comment.
  // Every name is needed once; anything else stops the run.
  task automatic read_params(input string path);
    int fd, line_no, count;
    string line, name, eq, word1, word2, extra;
    reg [8*1024-1:0] raw;               // Icarus 12 reads a line into a vector only
    real value;
    bit seen_cs, seen_csbg1, seen_csbg2, seen_cf, seen_cg1, seen_cg2, seen_cp;
    bit seen_gbw, seen_slew, seen_vos, seen_vocm;
    {seen_cs, seen_csbg1, seen_csbg2, seen_cf, seen_cg1, seen_cg2, seen_cp} = '0;
    {seen_gbw, seen_slew, seen_vos, seen_vocm} = '0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "scamp: cannot open parameter file '%s'", path);
    points = 0;
    line_no = 0;
    while (!$feof(fd)) begin
      raw = 0;
      void'($fgets(raw, fd));
      line_no++;
      line = uncomment($sformatf("%0s", raw));
      name = ""; eq = ""; word1 = ""; word2 = ""; extra = "";
      count = $sscanf(line, "%s %s %s %s %s", name, eq, word1, word2, extra);
      if (count > 0) begin
        if (eq != "=" || count < 3)
          $fatal(1, "scamp: %s:%0d: not 'name = value': %s", path, line_no, line);
        if (!is_number(word1) || (count >= 4 && !is_number(word2)))
          $fatal(1, "scamp: %s:%0d: not a number: %s", path, line_no, line);
        value = to_real(word1);
        if (name == "gain") begin
          if (count != 4)
            $fatal(1, "scamp: %s:%0d: a gain point is 'gain = vod a': %s", path, line_no, line);
          if (points == MAX_POINTS)
            $fatal(1, "scamp: %s:%0d: more than %0d gain points", path, line_no, MAX_POINTS);
          if (points > 0 && value <= table_v[points-1])
            $fatal(1, "scamp: %s:%0d: gain points must rise in vod", path, line_no);
          table_v[points] = value;
          table_a[points] = to_real(word2);
          if (!(table_a[points] > 0.0))
            $fatal(1, "scamp: %s:%0d: the gain must be positive", path, line_no);
          points++;
        end else begin
          if (count != 3)
            $fatal(1, "scamp: %s:%0d: one value expected: %s", path, line_no, line);
          if (name == "cs_pf") begin
            check_once(seen_cs, path, line_no, name); cs = positive(value, name) * 1e-12;
          end else if (name == "cs_bg1_pf") begin
            check_once(seen_csbg1, path, line_no, name); cs_bg1 = value * 1e-12;
          end else if (name == "cs_bg2_pf") begin
            check_once(seen_csbg2, path, line_no, name); cs_bg2 = value * 1e-12;
          end else if (name == "cf_pf") begin
            check_once(seen_cf, path, line_no, name); cf = positive(value, name) * 1e-12;
          end else if (name == "cg1_pf") begin
            check_once(seen_cg1, path, line_no, name); cg1 = positive(value, name) * 1e-12;
          end else if (name == "cg2_pf") begin
            check_once(seen_cg2, path, line_no, name); cg2 = positive(value, name) * 1e-12;
          end else if (name == "cp_pf") begin
            check_once(seen_cp, path, line_no, name); cp = value * 1e-12;
          end else if (name == "gbw_hz") begin
            check_once(seen_gbw, path, line_no, name); gbw = positive(value, name);
          end else if (name == "slew_v_per_us") begin
            check_once(seen_slew, path, line_no, name); slew = positive(value, name) * 1e6;
          end else if (name == "vos_v") begin
            check_once(seen_vos, path, line_no, name); vos = value;
          end else if (name == "vocm_v") begin
            check_once(seen_vocm, path, line_no, name); vocm = positive(value, name);
          end else
            $fatal(1, "scamp: %s:%0d: unknown parameter '%s'", path, line_no, name);
        end
      end
    end
    $fclose(fd);
    if (!seen_cs)   $fatal(1, "scamp: %s: parameter cs_pf missing", path);
    if (!seen_csbg1) $fatal(1, "scamp: %s: parameter cs_bg1_pf missing", path);
    if (!seen_csbg2) $fatal(1, "scamp: %s: parameter cs_bg2_pf missing", path);
    if (!seen_cf)   $fatal(1, "scamp: %s: parameter cf_pf missing", path);
    if (!seen_cg1)  $fatal(1, "scamp: %s: parameter cg1_pf missing", path);
    if (!seen_cg2)  $fatal(1, "scamp: %s: parameter cg2_pf missing", path);
    if (!seen_cp)   $fatal(1, "scamp: %s: parameter cp_pf missing", path);
    if (!seen_gbw)  $fatal(1, "scamp: %s: parameter gbw_hz missing", path);
    if (!seen_slew) $fatal(1, "scamp: %s: parameter slew_v_per_us missing", path);
    if (!seen_vos)  $fatal(1, "scamp: %s: parameter vos_v missing", path);
    if (!seen_vocm) $fatal(1, "scamp: %s: parameter vocm_v missing", path);
    if (cp < 0.0)   $fatal(1, "scamp: %s: cp_pf is negative", path);
    if (!(cs + cs_bg2 > 0.0 && cs + cs_bg1 + cs_bg2 > 0.0))
      $fatal(1, "scamp: %s: Cs with its couplings to BG1 and BG2 is not positive", path);
    if (points < 2) $fatal(1, "scamp: %s: fewer than two gain points", path);
  endtask

  task automatic check_once(inout bit seen, input string path, input int line_no, input string name);
    if (seen) $fatal(1, "scamp: %s:%0d: parameter %s given twice", path, line_no, name);
    seen = 1;
  endtask

  function automatic real positive(input real value, input string name);
    if (!(value > 0.0)) $fatal(1, "scamp: parameter %s must be positive, got %g", name, value);
    return value;
  endfunction

  function automatic string uncomment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  // [+-]digits[.digits][e[+-]digits], or with the digits after the point only
  function automatic bit is_number(input string s);
    int i, mantissa, exponent;
    byte c;
    i = 0;
    mantissa = 0;
    exponent = 0;
    if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
    while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; mantissa++; end
    if (i < s.len() && s[i] == ".") begin
      i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (i < s.len() && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < s.len() && (s[i] == "+" || s[i] == "-")) i++;
      while (i < s.len() && s[i] >= "0" && s[i] <= "9") begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    return i == s.len();
  endfunction

  function automatic real to_real(input string s);
    real r;
    void'($sscanf(s, "%f", r));
    return r;
  endfunction

endmodule
