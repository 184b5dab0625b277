// Testbench of the scamp model: plays a list of pin events and records every pin change.
`timescale 1ns / 1ps

module tb_scamp #(
  parameter PARAM_FILE = "scamp.par",
  parameter STIM_FILE = "stim.txt",     // lines 'time_s clk gsel g4 pd inp_v inn_v', time rising
  parameter OUT_FILE = "model.dat",
  parameter real STEP_NS = 20.0
);

  logic clk = 1'b0;
  logic gsel = 1'b0;
  logic g4 = 1'b0;
  logic pd = 1'b0;
  real inp = 0.0;
  real inn = 0.0;
  real outp, outn;
  int fd_out;
  real written = -1.0;                  // time of the last record line, ns

  scamp #(.PARAM_FILE(PARAM_FILE), .STEP_NS(STEP_NS)) dut (
    .clk(clk), .gsel(gsel), .g4(g4), .pd(pd), .inp(inp), .inn(inn), .outp(outp), .outn(outn)
  );

  // one line a time step with the pins as they end it ($fmonitor is not in Icarus 12)
  always @(clk or gsel or g4 or pd or inp or inn or outp or outn)
    if (fd_out != 0 && written != $realtime) begin
      written = $realtime;
      $fstrobe(fd_out, "%.3f %0d %0d %0d %0d %.12e %.12e %.12e %.12e", $realtime, clk, gsel, g4, pd, inp, inn, outp, outn);
    end

  function automatic bit is_bit(input string word);
    return word == "0" || word == "1";
  endfunction

  function automatic bit is_real(input string word);
    real value;
    string rest;
    return $sscanf(word, "%f%s", value, rest) == 1;
  endfunction

  initial begin : play
    int fd_in, line_no, count;
    reg [8*1024-1:0] raw;
    string line, w_t, w_clk, w_gsel, w_g4, w_pd, w_inp, w_inn, w_extra;
    real t, vp, vn;
    fd_in = $fopen(STIM_FILE, "r");
    if (fd_in == 0) $fatal(1, "tb_scamp: cannot open stimulus '%s'", STIM_FILE);
    fd_out = $fopen(OUT_FILE, "w");
    if (fd_out == 0) $fatal(1, "tb_scamp: cannot write '%s'", OUT_FILE);
    $fdisplay(fd_out, "time_ns clk gsel g4 pd inp inn outp outn");
    written = 0.0;
    $fstrobe(fd_out, "%.3f %0d %0d %0d %0d %.12e %.12e %.12e %.12e", $realtime, clk, gsel, g4, pd, inp, inn, outp, outn);
    line_no = 0;
    while (!$feof(fd_in)) begin
      raw = 0;
      void'($fgets(raw, fd_in));
      line = $sformatf("%0s", raw);
      line_no++;
      // words first: a number read straight into an integer stops at its point, so
      // '0.55' would pass for a pin and the next column would shift
      count = $sscanf(line, "%s %s %s %s %s %s %s %s", w_t, w_clk, w_gsel, w_g4, w_pd, w_inp, w_inn, w_extra);
      if (count > 0) begin
        if (count != 7 || !is_bit(w_clk) || !is_bit(w_gsel) || !is_bit(w_g4) || !is_bit(w_pd)
            || !is_real(w_t) || !is_real(w_inp) || !is_real(w_inn))
          $fatal(1, "tb_scamp: %s:%0d: not 'time clk gsel g4 pd inp inn': %s", STIM_FILE, line_no, line);
        void'($sscanf(w_t, "%f", t));
        void'($sscanf(w_inp, "%f", vp));
        void'($sscanf(w_inn, "%f", vn));
        if (t * 1e9 < $realtime)
          $fatal(1, "tb_scamp: %s:%0d: time goes back", STIM_FILE, line_no);
        #(t * 1e9 - $realtime);
        clk = w_clk == "1";
        gsel = w_gsel == "1";
        g4 = w_g4 == "1";
        pd = w_pd == "1";
        inp = vp;
        inn = vn;
      end
    end
    // the record runs to the last event even when the pins rest before it
    #1;
    $fdisplay(fd_out, "%.3f %0d %0d %0d %0d %.12e %.12e %.12e %.12e", $realtime, clk, gsel, g4, pd, inp, inn, outp, outn);
    $fclose(fd_out);
    $finish;
  end

endmodule
