// Checks the PA model against the hand-chosen coefficients of tests/cases/model_sv/known.txt.
module pa_model_tb;

  localparam real TOLERANCE = 1e-9;  // relative

  real ain;
  logic range;
  real aout, phase, istack, idrv, vbat;
  logic overdrive, known;

  string path;

  pa_model dut (
    .ain(ain), .range(range), .aout(aout), .phase(phase), .istack(istack), .idrv(idrv),
    .overdrive(overdrive), .known(known), .vbat(vbat));

  // CHECKS
  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  task automatic check(string what, real got, real expected);
    real error = got > expected ? got - expected : expected - got;
    real scale = expected < 0.0 ? -expected : expected;
    if (!finite(got) || !(error <= TOLERANCE * scale))
      $fatal(1, "pa_model_tb: %s is %.17g, expected %.17g", what, got, expected);
  endtask

  task automatic check_nan(string what, real got);
    if (got == got)
      $fatal(1, "pa_model_tb: %s is %.17g, expected NaN", what, got);
  endtask

  task automatic check_logic(string what, logic got, logic expected);
    if (got !== expected)
      $fatal(1, "pa_model_tb: %s is %b, expected %b", what, got, expected);
  endtask

  task automatic drive(real amplitude, logic level);
    ain = amplitude;
    range = level;
    #1;
  endtask

  task automatic expect_point(string what, real out, real degrees, real stack_ma, real drv_ma,
                              logic beyond);
    check({what, " aout"}, aout, out);
    check({what, " phase"}, phase, degrees);
    check({what, " istack"}, istack, stack_ma);
    check({what, " idrv"}, idrv, drv_ma);
    check_logic({what, " overdrive"}, overdrive, beyond);
    check_logic({what, " known"}, known, 1'b1);
  endtask

  // SEQUENCE
  // Expected values were worked out from known.txt with exact fractions and rounded to 17 digits.
  initial begin
    if (!$value$plusargs("coeffs=%s", path))
      $fatal(1, "pa_model_tb: +coeffs=PATH is required");

    drive(0.0, 1'b1);
    check("vbat", vbat, 3.0);
    expect_point("zero drive", 0.0, -329.5, 2.0, 5.0, 1'b0);

    drive(0.01, 1'b1);
    expect_point("high small signal", 0.032141109494689853, -329.3658979600612, 2.1019090901311572,
                 5.0199, 1'b0);

    drive(0.5, 1'b1);
    expect_point("high compressed", 1.4201866496497115, -324.67713080882629, 6.0571673301544191,
                 5.75, 1'b0);

    // match alone is beyond its range here, with drv_high and istack exactly at theirs
    drive(1.0, 1'b1);
    expect_point("high match clamped", 2.0, -322.21118199080229, 8.5, 6.0, 1'b1);

    drive(1.5, 1'b1);
    expect_point("high driver clamped", 2.0, -322.21118199080229, 8.5, 6.0, 1'b1);

    drive(0.01, 1'b0);
    expect_point("low small signal", 0.016069703440321059, -319.40257662253498, 2.0510724176728181,
                 1.5, 1'b0);

    drive(0.25, 1'b0);
    expect_point("low compressed", 0.37516093160234326, -317.1295974027089, 3.1375625, 1.5, 1'b0);

    drive(0.25, 1'bz);
    expect_point("floating range", 0.37516093160234326, -317.1295974027089, 3.1375625, 1.5, 1'b0);

    drive(0.25, 1'bx);
    check_logic("unknown range known", known, 1'b0);
    check_logic("unknown range overdrive", overdrive, 1'bx);
    check_nan("unknown range aout", aout);
    check_nan("unknown range phase", phase);
    check_nan("unknown range istack", istack);
    check_nan("unknown range idrv", idrv);
    check("unknown range vbat", vbat, 3.0);

    drive(0.01, 1'b1);
    expect_point("high after unknown", 0.032141109494689853, -329.3658979600612, 2.1019090901311572,
                 5.0199, 1'b0);

    $display("pa_model_tb: PASS");
    $finish;
  end

endmodule
