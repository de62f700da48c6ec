// KAYCOL channel model

`timescale 1ns / 1ps

module kaycol_model (
  input  logic       srst,
  input  logic       cal,
  input  logic [7:1] seg,
  input  logic [2:0] bin,
  input  logic       clk,
  input  logic       gain,
  input  real        vcol,
  input  real        vos_sample,
  output real        out,
  output logic       q
);

  localparam int TABLE_MAX = 512;

  // Block-run parameters
  real vcm;                      // common-mode reference (V)
  real vref;                     // latch reference (V)
  real cs;                       // sampling capacitance (F)
  real cf;                       // feedback capacitance, GAIN low (F)
  real cin;                      // op-amp input capacitance at INN, GAIN low (F)
  real cf1;                      // feedback capacitance, GAIN high (F)
  real cin1;                     // capacitance at INN, GAIN high (F)
  real half_step;                // offset shift under CAL (V)
  real tau_trial;                // open-loop time constant near VREF (s)
  real vos_code [0:63];          // loop offset at code c = k + 32, CAL low (V)
  int  vos_dc_code;              // code of the DC transfer run
  real vin_out [0:TABLE_MAX-1];  // DC transfer: OUT (V)
  real vin_in  [0:TABLE_MAX-1];  // DC transfer: INP - INN at that OUT (V)
  int  vin_points;
  logic loaded = 1'b0;

  // Read the parameter file
  initial begin : load
    string path;
    logic [8*16-1:0] key;
    int    fd;
    int    index;
    int    scalars;
    logic [63:0] vos_seen;
    real   x;
    real   y;

    vin_points = 0;
    vos_seen = '0;
    scalars = 0;
    vos_dc_code = 32;
    if (!$value$plusargs("kaycol_params=%s", path))
      $fatal(1, "kaycol_model: no +kaycol_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "kaycol_model: cannot open %s", path);
    while ($fscanf(fd, "%s", key) == 1) begin
      case (key)
        "vcm":         scalars += $fscanf(fd, "%f", vcm);
        "vref":        scalars += $fscanf(fd, "%f", vref);
        "cs":          scalars += $fscanf(fd, "%f", cs);
        "cf":          scalars += $fscanf(fd, "%f", cf);
        "cin":         scalars += $fscanf(fd, "%f", cin);
        "cf1":         scalars += $fscanf(fd, "%f", cf1);
        "cin1":        scalars += $fscanf(fd, "%f", cin1);
        "half_step":   scalars += $fscanf(fd, "%f", half_step);
        "tau_trial":   scalars += $fscanf(fd, "%f", tau_trial);
        "vos_dc_code": void'($fscanf(fd, "%d", vos_dc_code));
        "vos": begin
          void'($fscanf(fd, "%d %f", index, x));
          if (index < -32 || index > 31 || vos_seen[index + 32])
            $fatal(1, "kaycol_model: code %0d is out of range or repeated in %s", index, path);
          vos_code[index + 32] = x;
          vos_seen[index + 32] = 1'b1;
        end
        "vin": begin
          void'($fscanf(fd, "%f %f", x, y));
          if (vin_points < TABLE_MAX) begin
            vin_out[vin_points] = x;
            vin_in[vin_points] = y;
          end
          vin_points++;
        end
        default: $fatal(1, "kaycol_model: unknown parameter %0s in %s", key, path);
      endcase
    end
    $fclose(fd);
    for (int i = 1; i < vin_points && i < TABLE_MAX; i++)
      if (vin_out[i] <= vin_out[i - 1] || vin_in[i] <= vin_in[i - 1])
        $fatal(1, "kaycol_model: the DC transfer does not rise at OUT = %f in %s", vin_out[i], path);
    if (vos_dc_code < 0 || vos_dc_code > 63)
      $fatal(1, "kaycol_model: vos_dc_code %0d is out of range in %s", vos_dc_code, path);
    if (scalars != 9 || vos_seen != '1 || vin_points < 2 || vin_points > TABLE_MAX || cf <= 0.0 || cf1 <= 0.0 ||
        tau_trial <= 0.0)
      $fatal(1, "kaycol_model: incomplete parameters in %s", path);
    loaded = 1'b1;
  end

  // Code from the decoder outputs
  function automatic int level(input logic [7:1] s, input logic [2:0] b);
    int c;
    c = 0;
    for (int i = 1; i <= 7; i++)
      if (s[i]) c += 8;
    return c + b;
  endfunction

  // Look up Vin(OUT) on the DC transfer
  function automatic real vin(input real v);
    int i;
    if (v <= vin_out[0]) return vin_in[0];
    if (v >= vin_out[vin_points - 1]) return vin_in[vin_points - 1];
    i = 0;
    while (vin_out[i + 1] < v) i++;
    return vin_in[i] + (vin_in[i + 1] - vin_in[i]) * (v - vin_out[i]) / (vin_out[i + 1] - vin_out[i]);
  endfunction

  // Find OUT where Vin(OUT) meets a target, on the rising transfer
  function automatic real out_at(input real target);
    real low;
    real high;
    real middle;
    low = vin_out[0];
    high = vin_out[vin_points - 1];
    if (target <= vin(low)) return low;
    if (target >= vin(high)) return high;
    for (int n = 0; n < 60; n++) begin
      middle = 0.5 * (low + high);
      if (vin(middle) > target) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Offset in the loop at a code, the sample's own included
  function automatic real offset(input int c, input logic calibrating);
    return vos_code[c] + vos_sample - (calibrating ? half_step : 0.0);
  endfunction

  // Gain setting, followed outside the amplify phase and held through it
  logic setting;

  // Charge balance on INN in the amplify phase
  //   OUT - OUT0 = (Cs/Cf)(Vreset - Vsignal) - (1 + (Cs + Cin)/Cf)(Vin(OUT) - Vin(OUT0))
  //   Cf and Cin are the pair of the gain setting held through the phase.
  function automatic real amplify(input real out0, input real step);
    real feedback;
    real input_load;
    real cds_gain;
    real noise_gain;
    real low;
    real high;
    real middle;
    real balance;
    if (setting !== 1'b0 && setting !== 1'b1)
      $fatal(1, "kaycol_model: GAIN is %b in the amplify phase", setting);
    feedback = setting ? cf1 : cf;
    input_load = setting ? cin1 : cin;
    cds_gain = cs / feedback;
    noise_gain = 1.0 + (cs + input_load) / feedback;
    low = vin_out[0];
    high = vin_out[vin_points - 1];
    for (int n = 0; n < 60; n++) begin
      middle = 0.5 * (low + high);
      balance = middle - out0 - cds_gain * step + noise_gain * (vin(middle) - vin(out0));
      if (balance > 0.0) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Column step that takes OUT from OUT0 to a level, the same balance solved the other way
  function automatic real column_step(input real out0, input real level);
    real feedback;
    real input_load;
    feedback = setting ? cf1 : cf;
    input_load = setting ? cin1 : cin;
    return (level - out0 + (1.0 + (cs + input_load) / feedback) * (vin(level) - vin(out0))) / (cs / feedback);
  endfunction

  // Unity feedback: OUT settles where Vin(OUT) = VCM - OUT
  //   The DC run's transfer carries its own code's offset, so it is moved to code c.
  function automatic real reset_level(input int c);
    real shift;
    real low;
    real high;
    real middle;
    shift = offset(c, 1'b0) - vos_code[vos_dc_code];
    low = vin_out[0];
    high = vin_out[vin_points - 1];
    for (int n = 0; n < 60; n++) begin
      middle = 0.5 * (low + high);
      if (vin(middle) - shift > vcm - middle) high = middle;
      else low = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Open loop with INN at VCM: OUT settles where Vin(OUT) = 0
  function automatic real open_loop_level(input int c);
    return out_at(offset(c, 1'b1) - vos_code[vos_dc_code]);
  endfunction

  // Phase state
  logic in_cal;
  logic in_reset;
  real  out0;
  real  vreset;
  real  target;
  real  out_start;
  real  t_start;

  // Output in the phase held in the state
  //   Calibration follows the open-loop pole toward its level.
  function automatic real output_now();
    if (in_cal)
      return target + (out_start - target) * $exp(-($realtime * 1e-9 - t_start) / tau_trial);
    if (in_reset)
      return out0;
    return amplify(out0, vreset - vcol);
  endfunction

  // Start in unity feedback once the parameters are read
  initial begin
    q = 1'b0;
    in_cal = 1'b0;
    in_reset = 1'b1;
    wait (loaded);
    out0 = reset_level(level(seg, bin));
    vreset = vcol;
    out = out0;
  end

  // Follow phase, code and gain changes
  //   The column's reset level is held as Srst opens, and GAIN as the amplify phase starts.
  always @(seg or bin or cal or srst or gain or vos_sample or loaded) if (loaded) begin
    out_start = output_now();
    t_start = $realtime * 1e-9;
    if (in_reset && !srst) vreset = vcol;
    if (in_cal !== 1'b0 || in_reset !== 1'b0) setting = gain;
    in_cal = cal;
    in_reset = srst && !cal;
    if (in_reset) out0 = reset_level(level(seg, bin));
    if (in_cal) target = open_loop_level(level(seg, bin));
    out = output_now();
  end

  always @(vcol) if (loaded && !in_cal && !in_reset) out = amplify(out0, vreset - vcol);

  // Latch OUT against VREF on the rising strobe
  always @(posedge clk) if (loaded) begin
    out = output_now();
    q <= (out > vref);
  end

endmodule

// KAYCOL single-slope comparator model

module kaycol_sscomp_model (
  input  logic az,
  input  real  vout,
  input  real  vramp,
  output logic cmp
);

  // Block-run parameters
  real delay0;    // delay at the ramp's slope, OUT step 0 (ns)
  real delay05;   // the same at a 0.5 V OUT step (ns)
  real delay1;    // the same at a 1.0 V OUT step (ns)
  logic loaded = 1'b0;

  // Read the parameter file
  initial begin : load
    string path;
    logic [8*16-1:0] key;
    int fd;
    int seen;
    seen = 0;
    if (!$value$plusargs("kaycol_conv=%s", path))
      $fatal(1, "kaycol_sscomp_model: no +kaycol_conv=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "kaycol_sscomp_model: cannot open %s", path);
    while ($fscanf(fd, "%s", key) == 1) begin
      case (key)
        "delay0":  seen += $fscanf(fd, "%f", delay0);
        "delay05": seen += 2 * $fscanf(fd, "%f", delay05);
        "delay1":  seen += 4 * $fscanf(fd, "%f", delay1);
        default: $fatal(1, "kaycol_sscomp_model: unknown parameter %0s in %s", key, path);
      endcase
    end
    $fclose(fd);
    if (seen != 7 || delay0 <= 0.0 || delay05 <= 0.0 || delay1 <= 0.0)
      $fatal(1, "kaycol_sscomp_model: incomplete parameters in %s", path);
    loaded = 1'b1;
  end

  // Delay against the OUT step, through the three block runs
  function automatic real delay_at(input real step);
    return delay0 * (step - 0.5) * (step - 1.0) / 0.5
         - delay05 * step * (step - 1.0) / 0.25
         + delay1 * step * (step - 0.5) / 0.5;
  endfunction

  // Summing gate against its auto-zero level, in volts at OUT
  //   The gate moves by k(OUT - OUTaz) + k(RAMP - RAMPaz), and the stage trips where that is 0.
  real out_az;
  real ramp_az;
  logic below = 1'b0;

  initial cmp = 1'b0;

  always @(az or vout or vramp or loaded) if (loaded) begin
    if (az) begin
      out_az = vout;
      ramp_az = vramp;
      below = 1'b0;
      cmp <= 1'b0;
    end else if (((vout - out_az) + (vramp - ramp_az) < 0.0) != below) begin
      below = !below;
      cmp <= #(delay_at(vout - out_az)) below;
    end
  end

endmodule
