// Envelope model of the PA at 2.45 GHz, from fitted stage polynomials read at time 0.
module pa_model #(parameter string COEFFS = "pa_coeffs.txt") (
  input  real  ain,        // source EMF amplitude, V
  input  logic range,
  output real  aout,       // rfout amplitude, V
  output real  phase,      // output phase less the source's, degrees
  output real  istack,     // mA
  output real  idrv,       // mA
  output logic overdrive,  // some stage's input beyond its fitted range
  output logic known,      // low while range is x
  output real  vbat);      // V, from the coefficient file

  localparam int DRV_HIGH = 0;
  localparam int DRV_LOW = 1;
  localparam int STAGE1 = 2;
  localparam int STAGE2 = 3;
  localparam int STAGE3 = 4;
  localparam int MATCH = 5;

  localparam int IDRV_HIGH = 0;
  localparam int IDRV_LOW = 1;
  localparam int ISTACK = 2;

  // COEFFICIENTS
  real stage_xmax[0:5];
  real am[0:5][0:3];        // c1 c3 c5 c7
  real pm[0:5][0:3];        // p0 p1 p2 p3
  real supply_xmax[0:2];
  real supply_poly[0:2][0:3];

  // STAGE EQUATIONS
  function automatic real nan();
    return $bitstoreal(64'h7FF8_0000_0000_0000);
  endfunction

  // A negative or NaN amplitude has no meaning here, so it gives NaN through the rest of the chain.
  function automatic real normalised(real x, real xmax);
    if (!(x >= 0.0))
      return nan();
    return (x > xmax ? xmax : x) / xmax;
  endfunction

  function automatic real am_am(int stage, real x);
    real u = normalised(x, stage_xmax[stage]);
    return am[stage][0] * u + am[stage][1] * u ** 3 + am[stage][2] * u ** 5 + am[stage][3] * u ** 7;
  endfunction

  function automatic real am_pm(int stage, real x);
    real u = normalised(x, stage_xmax[stage]);
    return pm[stage][0] + pm[stage][1] * u + pm[stage][2] * u ** 2 + pm[stage][3] * u ** 3;
  endfunction

  function automatic real supply(int index, real x);
    real u = normalised(x, supply_xmax[index]);
    return supply_poly[index][0] + supply_poly[index][1] * u + supply_poly[index][2] * u ** 2
           + supply_poly[index][3] * u ** 3;
  endfunction

  // EVALUATION
  real a_g1, a_d1, a_d2, a_d3;

  task automatic evaluate();
    int drv, idrv_index;

    // An x on the range pin leaves the driver's state unknown, so the real outputs are NaN. A
    // floating pin reads low, as the on-chip pull-down makes it.
    if (range === 1'bx) begin
      known = 1'b0;
      overdrive = 1'bx;
      aout = nan();
      phase = nan();
      istack = nan();
      idrv = nan();
    end else begin
      drv = range === 1'b1 ? DRV_HIGH : DRV_LOW;
      idrv_index = range === 1'b1 ? IDRV_HIGH : IDRV_LOW;

      a_g1 = am_am(drv, ain);
      a_d1 = am_am(STAGE1, a_g1);
      a_d2 = am_am(STAGE2, a_d1);
      a_d3 = am_am(STAGE3, a_d2);
      aout = am_am(MATCH, a_d3);

      phase = am_pm(drv, ain) + am_pm(STAGE1, a_g1) + am_pm(STAGE2, a_d1) + am_pm(STAGE3, a_d2)
              + am_pm(MATCH, a_d3);

      idrv = supply(idrv_index, ain);
      istack = supply(ISTACK, a_g1);

      overdrive = ain > stage_xmax[drv] || a_g1 > stage_xmax[STAGE1] || a_d1 > stage_xmax[STAGE2]
                  || a_d2 > stage_xmax[STAGE3] || a_d3 > stage_xmax[MATCH]
                  || ain > supply_xmax[idrv_index] || a_g1 > supply_xmax[ISTACK];
      known = 1'b1;
    end
  endtask

  // FILE READER
  string path;
  int fd;
  int line_number;
  string fields[$];
  int field;

  function automatic bit blank(byte c);
    return c == " " || c == "\t" || c == 8'h0D || c == 8'h0A;
  endfunction

  function automatic bit digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Icarus's $sscanf takes "1.5abc" as 1.5 and "." as 0, so every number is checked against the
  // decimal grammar before it is converted.
  function automatic bit is_decimal(string text);
    int position = 0;
    int digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-"))
      position++;
    while (position < text.len() && digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;

    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-"))
        position++;
      digits = 0;
      while (position < text.len() && digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0)
        return 0;
    end
    return position == text.len();
  endfunction

  // Icarus strings have no tolower(), so the comparison folds case itself.
  function automatic bit same_word(string text, int start, string word);
    byte c;

    if (text.len() - start != word.len())
      return 0;
    for (int i = 0; i < word.len(); i++) begin
      c = text[start + i];
      if (c >= "A" && c <= "Z")
        c = c + 8'd32;
      if (c != word[i])
        return 0;
    end
    return 1;
  endfunction

  function automatic bit is_nonfinite_name(string text);
    int start = text.len() > 0 && (text[0] == "+" || text[0] == "-") ? 1 : 0;
    return same_word(text, start, "nan") || same_word(text, start, "inf")
           || same_word(text, start, "infinity");
  endfunction

  function automatic bit finite(real value);
    return value - value == 0.0;
  endfunction

  function automatic bit is_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (!blank(line[i]))
        return line[i] == "#";
    return 0;
  endfunction

  // Character by character, because Icarus crashes on a string built up by concatenating bytes.
  task automatic split(string line);
    int start = 0;
    fields.delete();
    for (int i = 0; i <= line.len(); i++)
      if (i == line.len() || blank(line[i])) begin
        if (i > start)
          fields.push_back(line.substr(start, i - 1));
        start = i + 1;
      end
  endtask

  task automatic next_record(string kind, string name);
    string line;
    string wanted, found;

    wanted = kind;
    if (name != "")
      wanted = {kind, " ", name};

    fields.delete();
    while (fields.size() == 0) begin
      if (!$fgets(line, fd))
        $fatal(1, "%s: record '%s' is missing", path, wanted);
      line_number++;
      if (!is_comment(line))
        split(line);
    end

    found = fields[0];
    if (name != "" && fields.size() > 1)
      found = {found, " ", fields[1]};
    if (found != wanted)
      $fatal(1, "%s:%0d: expected record '%s', found '%s'", path, line_number, wanted, found);
    field = name == "" ? 1 : 2;
  endtask

  task automatic take_count(output int count);
    string text;

    if (field >= fields.size())
      $fatal(1, "%s:%0d: too few numbers for the counts", path, line_number);
    text = fields[field];
    if (text != "1" && text != "2" && text != "3" && text != "4")
      $fatal(1, "%s:%0d: count '%s' is not 1 to 4", path, line_number, text);
    count = text.atoi();
    field++;
  endtask

  task automatic take_number(output real value);
    string text;

    if (field >= fields.size())
      $fatal(1, "%s:%0d: too few numbers for the counts", path, line_number);
    text = fields[field];
    if (is_nonfinite_name(text))
      $fatal(1, "%s:%0d: '%s' is not finite", path, line_number, text);
    if (!is_decimal(text) || $sscanf(text, "%f", value) != 1)
      $fatal(1, "%s:%0d: '%s' is not a number", path, line_number, text);
    if (!finite(value))
      $fatal(1, "%s:%0d: '%s' is not finite", path, line_number, text);
    field++;
  endtask

  task automatic take_positive(string what, output real value);
    take_number(value);
    if (value <= 0.0)
      $fatal(1, "%s:%0d: %s must be above zero", path, line_number, what);
  endtask

  task automatic end_record();
    if (field != fields.size())
      $fatal(1, "%s:%0d: more numbers than the counts give", path, line_number);
  endtask

  task automatic read_vbat();
    next_record("vbat", "");
    take_positive("vbat", vbat);
    end_record();
  endtask

  // Numbers go through a local variable because Icarus loses, or crashes on, a task output bound to
  // an array element whose index is an automatic variable.
  task automatic read_stage(int stage, string name);
    int count;
    real value;

    next_record("stage", name);
    take_positive("xmax", value);
    stage_xmax[stage] = value;

    take_count(count);
    for (int term = 0; term < 4; term++) begin
      value = 0.0;
      if (term < count)
        take_number(value);
      am[stage][term] = value;
    end

    take_count(count);
    for (int term = 0; term < 4; term++) begin
      value = 0.0;
      if (term < count)
        take_number(value);
      pm[stage][term] = value;
    end
    end_record();
  endtask

  task automatic read_supply(int index, string name);
    int count;
    real value;

    next_record("supply", name);
    take_positive("xmax", value);
    supply_xmax[index] = value;

    take_count(count);
    for (int term = 0; term < 4; term++) begin
      value = 0.0;
      if (term < count)
        take_number(value);
      supply_poly[index][term] = value;
    end
    end_record();
  endtask

  task automatic read_end();
    string line;

    while ($fgets(line, fd)) begin
      line_number++;
      if (!is_comment(line)) begin
        split(line);
        if (fields.size() > 0)
          $fatal(1, "%s:%0d: unexpected record '%s' after istack", path, line_number, fields[0]);
      end
    end
  endtask

  // LOAD, THEN FOLLOW THE INPUTS
  // +coeffs overrides COEFFS, so that one compiled top can run on any fit.
  initial begin
    if (!$value$plusargs("coeffs=%s", path))
      path = COEFFS;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "%s: cannot open the coefficient file", path);
    line_number = 0;

    read_vbat();
    read_stage(DRV_HIGH, "drv_high");
    read_stage(DRV_LOW, "drv_low");
    read_stage(STAGE1, "stage1");
    read_stage(STAGE2, "stage2");
    read_stage(STAGE3, "stage3");
    read_stage(MATCH, "match");
    read_supply(IDRV_HIGH, "idrv_high");
    read_supply(IDRV_LOW, "idrv_low");
    read_supply(ISTACK, "istack");
    read_end();
    $fclose(fd);

    forever begin
      evaluate();
      @(ain or range);
    end
  end

endmodule
