// velvet_pump: real-valued behavioural model of the cold-start charge pump (Icarus, -g2012).
//
// The pump is a Dickson chain whose per-stage threshold drop is replaced by a switch
// drop V_sw, fed from the rectifier through its source resistance, and bounded by the
// shunt limiter:
//
//   VIN_pin = VIN - R_src * I_in
//   I_in    = (n_chain + 1) * I_chain * n_par + I_clk      (one chain carries I_chain)
//   V_sw    = V_sw0 + R_sw * I_chain                       (switch drop grows with current)
//   Dickson = VIN_pin + n_chain * (VIN_pin / (1 + alpha) - V_sw)
//             - n_chain * I_chain / (2 * f * C)
//   VOUT    = min(Dickson, V_lim)
//
// series:   one chain of N stages, n_chain = N,     n_par = 1, I_chain = I_out
// parallel: two chains of N/2,     n_chain = N / 2, n_par = 2, I_chain = I_out / 2
//
// N      stages (4)                     alpha  stray over pump capacitance on a pumped node
// f      clock frequency                C      pump capacitance of one branch of a stage
// V_sw0  switch drop of one stage at no current      R_sw  its growth with the chain current
//                                       I_clk  oscillator, driver and level-shifter draw
// V_lim  limiter trip at the code       R_src  the rectifier's source resistance (1 kohm)
//
// The output is a dual-branch pump: both branches deliver, one each half period, so the
// output resistance of a chain is n_chain / (2 f C). For a fixed load current the input
// current is known, so VIN_pin is explicit and the model needs no iteration.
//
// vp_pump_eq is the equations alone (combinational, real ports). velvet_pump_model reads
// the parameter file named by +params=FILE, one "name = value" a line ('#' starts a
// comment line), evaluates the equations and prints "name = value" lines. A missing,
// repeated, unknown or garbled parameter, or a value outside its meaning (N < 1, f <= 0,
// an odd N in parallel, ...) stops the run with $fatal (non-zero exit).

module vp_pump_eq (
    input  real vin,        // open-circuit source voltage, V
    input  real r_src,      // source resistance, ohm
    input  real n_stages,   // stages, N
    input  real parallel,   // 0: series, 1: parallel (two chains of N / 2)
    input  real alpha,      // stray ratio on a pumped node
    input  real f_clk,      // clock frequency, Hz
    input  real c_pump,     // pump capacitance of one branch of a stage, F
    input  real v_sw0,      // switch drop of one stage at no current, V
    input  real r_sw,       // growth of the switch drop with the chain current, ohm
    input  real i_clk,      // clock, driver and level-shifter draw from VIN, A
    input  real v_lim,      // limiter trip, V
    input  real i_out,      // load current, A
    output real n_chain,    // stages in one chain
    output real i_in,       // current from the source, A
    output real vin_pin,    // VIN at the pin, V
    output real dickson,    // the pump's own output, V
    output real vout,       // VOUT = min(Dickson, V_lim), V
    output real limited     // 1.0 where V_lim set VOUT, 0.0 where the pump did
);
  real n_par, i_chain, v_sw;

  assign n_par   = (parallel > 0.5) ? 2.0 : 1.0;
  assign n_chain = n_stages / n_par;
  assign i_chain = i_out / n_par;
  assign v_sw    = v_sw0 + r_sw * i_chain;
  assign i_in    = (n_chain + 1.0) * i_chain * n_par + i_clk;
  assign vin_pin = vin - r_src * i_in;
  assign dickson = vin_pin + n_chain * (vin_pin / (1.0 + alpha) - v_sw)
                   - n_chain * i_chain / (2.0 * f_clk * c_pump);
  assign limited = (v_lim < dickson) ? 1.0 : 0.0;
  assign vout    = (limited > 0.5) ? v_lim : dickson;
endmodule


module velvet_pump_model;
  localparam integer NPAR = 12;
  // parameter names, in the order of the value array below
  reg [8*16-1:0] names [0:NPAR-1];
  real    value [0:NPAR-1];
  integer seen  [0:NPAR-1];

  real vin, r_src, n_stages, parallel, alpha, f_clk, c_pump, v_sw0, r_sw, i_clk, v_lim, i_out;
  real n_chain, i_in, vin_pin, dickson, vout, limited;

  vp_pump_eq eq (
      .vin(vin), .r_src(r_src), .n_stages(n_stages), .parallel(parallel), .alpha(alpha),
      .f_clk(f_clk), .c_pump(c_pump), .v_sw0(v_sw0), .r_sw(r_sw), .i_clk(i_clk), .v_lim(v_lim),
      .i_out(i_out), .n_chain(n_chain), .i_in(i_in), .vin_pin(vin_pin),
      .dickson(dickson), .vout(vout), .limited(limited));

  reg [8*1024-1:0] path;
  reg [8*256-1:0]  line;
  reg [8*64-1:0]   name, rest;
  real             v;
  integer          fd, k, got, lineno, found, c;

  function automatic integer is_blank_or_comment(input reg [8*256-1:0] text);
    integer i, first;
    begin
      first = 0;
      for (i = 255; i >= 0; i = i - 1)
        if (first == 0 && text[8*i +: 8] != 0 && text[8*i +: 8] != " " &&
            text[8*i +: 8] != "\t" && text[8*i +: 8] != "\n" && text[8*i +: 8] != "\r")
          first = text[8*i +: 8];
      is_blank_or_comment = (first == 0 || first == "#");
    end
  endfunction

  initial begin
    names[0] = "vin_v";      names[1] = "r_src_ohm";  names[2] = "n_stages";
    names[3] = "parallel";   names[4] = "alpha";      names[5] = "f_hz";
    names[6] = "c_f";        names[7] = "v_sw0_v";    names[8] = "i_clk_a";
    names[9] = "v_lim_v";    names[10] = "i_out_a";   names[11] = "r_sw_ohm";
    for (k = 0; k < NPAR; k = k + 1) seen[k] = 0;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "velvet_pump_model: no parameter file (+params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "velvet_pump_model: cannot open parameter file %0s", path);
    lineno = 0;
    while (!$feof(fd)) begin
      line = 0;
      c = $fgets(line, fd);
      if (c > 0) begin
        lineno = lineno + 1;
        if (!is_blank_or_comment(line)) begin
          got = $sscanf(line, "%s = %f %s", name, v, rest);
          if (got != 2)
            $fatal(1, "velvet_pump_model: %0s:%0d: not a 'name = value' line: %0s",
                   path, lineno, line);
          if (v != v || v > 1.0e30 || v < -1.0e30)
            $fatal(1, "velvet_pump_model: %0s:%0d: %0s is not a finite number",
                   path, lineno, name);
          found = -1;
          for (k = 0; k < NPAR; k = k + 1)
            if (name == names[k]) found = k;
          if (found < 0)
            $fatal(1, "velvet_pump_model: %0s:%0d: unknown parameter %0s", path, lineno, name);
          if (seen[found] != 0)
            $fatal(1, "velvet_pump_model: %0s:%0d: %0s given twice", path, lineno, name);
          seen[found] = 1;
          value[found] = v;
        end
      end
    end
    $fclose(fd);
    for (k = 0; k < NPAR; k = k + 1)
      if (seen[k] == 0)
        $fatal(1, "velvet_pump_model: %0s: parameter %0s is missing", path, names[k]);

    vin = value[0];  r_src = value[1]; n_stages = value[2]; parallel = value[3];
    alpha = value[4]; f_clk = value[5]; c_pump = value[6]; v_sw0 = value[7];
    i_clk = value[8]; v_lim = value[9]; i_out = value[10]; r_sw = value[11];

    // values outside their meaning
    if (n_stages < 1.0 || n_stages != $floor(n_stages))
      $fatal(1, "velvet_pump_model: n_stages must be a whole number >= 1, not %g", n_stages);
    if (parallel != 0.0 && parallel != 1.0)
      $fatal(1, "velvet_pump_model: parallel must be 0 (series) or 1, not %g", parallel);
    if (parallel == 1.0 && n_stages != 2.0 * $floor(n_stages / 2.0))
      $fatal(1, "velvet_pump_model: parallel needs an even n_stages, not %g", n_stages);
    if (f_clk <= 0.0) $fatal(1, "velvet_pump_model: f_hz must be > 0, not %g", f_clk);
    if (c_pump <= 0.0) $fatal(1, "velvet_pump_model: c_f must be > 0, not %g", c_pump);
    if (alpha < 0.0) $fatal(1, "velvet_pump_model: alpha must be >= 0, not %g", alpha);
    if (r_src < 0.0) $fatal(1, "velvet_pump_model: r_src_ohm must be >= 0, not %g", r_src);
    if (vin <= 0.0) $fatal(1, "velvet_pump_model: vin_v must be > 0, not %g", vin);
    if (i_out < 0.0) $fatal(1, "velvet_pump_model: i_out_a must be >= 0, not %g", i_out);

    #1;
    $display("mode = %0s", (parallel > 0.5) ? "parallel" : "series");
    $display("n_chain = %0g", n_chain);
    $display("i_in_a = %.6e", i_in);
    $display("vin_pin_v = %.6f", vin_pin);
    $display("dickson_v = %.6f", dickson);
    $display("v_lim_v = %.6f", v_lim);
    $display("vout_v = %.6f", vout);
    $display("set_by = %0s", (limited > 0.5) ? "limiter" : "dickson");
    $finish;
  end
endmodule
