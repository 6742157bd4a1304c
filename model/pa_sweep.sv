// Sweeps the available input power of the PA model and prints one line per point.
module pa_sweep;

  real ain;
  logic range;
  real aout, phase, istack, idrv, vbat;
  logic overdrive, known;

  pa_model dut (
    .ain(ain), .range(range), .aout(aout), .phase(phase), .istack(istack), .idrv(idrv),
    .overdrive(overdrive), .known(known), .vbat(vbat));

  string path;
  string range_name;
  logic level;
  real from_dbm, to_dbm, step_db;
  int points;
  real pin_dbm, pout_w, pout_dbm, gain_db, eff_pct;

  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  // $value$plusargs takes "abc" as 0 with only a warning, so the text is checked by the model's
  // number grammar instead.
  task automatic real_plusarg(string name, real fallback, output real value);
    string text;

    value = fallback;
    if ($value$plusargs({name, "=%s"}, text))
      if (!dut.is_decimal(text) || $sscanf(text, "%f", value) != 1 || !finite(value))
        $fatal(1, "pa_sweep: +%s=%s is not a number", name, text);
  endtask

  task automatic check_point();
    if (known !== 1'b1)
      $fatal(1, "pa_sweep: known is %b at %.4f dBm", known, pin_dbm);
    if (overdrive !== 1'b0 && overdrive !== 1'b1)
      $fatal(1, "pa_sweep: overdrive is %b at %.4f dBm", overdrive, pin_dbm);
    if (!finite(aout) || !finite(phase) || !finite(istack) || !finite(idrv) || !finite(pout_dbm)
        || !finite(eff_pct))
      $fatal(1, "pa_sweep: non-finite output at %.4f dBm (aout %g, phase %g, istack %g, idrv %g)",
             pin_dbm, aout, phase, istack, idrv);
  endtask

  function automatic bit all_nan();
    return aout != aout && phase != phase && istack != istack && idrv != idrv;
  endfunction

  initial begin
    // SETTINGS
    if (!$value$plusargs("coeffs=%s", path))
      $fatal(1, "pa_sweep: +coeffs=PATH is required");
    if (!$value$plusargs("range=%s", range_name))
      range_name = "high";
    // An if chain, because vvp fails to compare strings in a case statement.
    if (range_name == "high")
      level = 1'b1;
    else if (range_name == "low")
      level = 1'b0;
    else if (range_name == "float")
      level = 1'bz;
    else if (range_name == "unknown")
      level = 1'bx;
    else
      $fatal(1, "pa_sweep: +range=%s is not high, low, float or unknown", range_name);
    real_plusarg("from", -30.0, from_dbm);
    real_plusarg("to", 6.0, to_dbm);
    real_plusarg("step", 0.5, step_db);
    if (!(step_db > 0.0) || to_dbm < from_dbm)
      $fatal(1, "pa_sweep: no sweep from %g to %g dBm in steps of %g dB", from_dbm, to_dbm, step_db);

    // The count allows a millionth of a step, so that a `to` on the grid is not lost to rounding,
    // and that last point is then printed as `to` itself.
    points = $rtoi((to_dbm - from_dbm) / step_db + 1e-6) + 1;
    range = level;

    // SWEEP
    if (range_name != "unknown")
      $display("# pin_dbm pout_dbm gain_db phase_deg istack_ma idrv_ma eff_pct overdrive");
    for (int i = 0; i < points; i++) begin
      pin_dbm = from_dbm + i * step_db;
      if (i == points - 1 && pin_dbm - to_dbm < 1e-6 * step_db && to_dbm - pin_dbm < 1e-6 * step_db)
        pin_dbm = to_dbm;
      ain = $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (pin_dbm / 10.0));
      #1;

      if (range_name == "unknown") begin
        if (known !== 1'b0 || !all_nan())
          $fatal(1, "pa_sweep: unknown range gives known %b, aout %g at %.4f dBm", known, aout, pin_dbm);
      end else begin
        pout_w = aout ** 2 / (2.0 * 50.0);
        pout_dbm = 10.0 * $log10(pout_w / 1e-3);
        gain_db = pout_dbm - pin_dbm;
        eff_pct = 100.0 * pout_w / (vbat * istack * 1e-3);
        check_point();
        $display("point %.4f %.6f %.6f %.6f %.6f %.6f %.6f %0d", pin_dbm, pout_dbm, gain_db, phase,
                 istack, idrv, eff_pct, overdrive);
      end
    end

    if (range_name == "unknown")
      $display("unknown known=0");
    $finish(0);
  end

endmodule
