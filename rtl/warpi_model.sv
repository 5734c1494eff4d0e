// Real-number model of the Warpi LO. The trim code picks one row of fitted capacitances from the
// parameter file, and the frequency is that row's pi-network resonance (f_eq5) times one
// large-signal scalar for the corner. While enabled, a phase accumulator on the sample clock
// makes the LO waveform, and the divided output toggles each time the phase wraps, which is each
// rising zero crossing of the LO.

`timescale 1fs / 1fs

package warpi_model_pkg;

  localparam real PI = 3.14159265358979323846;
  localparam int CODES = 32;

  // "Transformer-coupled pi-network differential CMOS oscillator circuit topology", section 2.1,
  // equation 5. The windings are the primed ones, already multiplied by (1 + k).
  function automatic real f_eq5(real l1, real l2, real c1, real c2, real cin);
    real a, b;
    a = c1*l1 + c1*l2 + c2*l1 + cin*l2;
    b = $sqrt((c1*l1 + c1*l2)**2 + 2.0*c1*(l1 - l2)*(c2*l1 - cin*l2) + (c2*l1 - cin*l2)**2);
    return 1.0 / (2.0*PI) * $sqrt((a - b) / (2.0*l1*l2*(c1*c2 + c1*cin + c2*cin)));
  endfunction

endpackage

module warpi_model #(
  parameter PARAMS = "",  // untyped, because Icarus cannot pass a string parameter down
  parameter real SAMPLE_S = 0.25e-12,
  parameter real LO_PEAK_V = 0.225  // each side, so 0.45 V peak differential
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [4:0] code,
  output real        f_hz,
  output real        lo_p,
  output real        lo_n,
  output logic       div
);

  import warpi_model_pkg::*;

  // parameter file contents
  string corner;
  real temp_c;
  real l1_h, l2_h, k, large_signal;
  real c1_f [CODES];
  real c2_f [CODES];
  real cin_f [CODES];
  int code_line [CODES];

  real frequency [CODES];
  bit loaded;
  real phase;

  // parser state
  string path;
  int line_number;
  string words [$];

  // loading
  task automatic refuse(input string reason);
    if (path == "")
      $display("error: %s", reason);
    else if (line_number == 0)
      $display("error: %s: %s", path, reason);
    else
      $display("error: %s line %0d: %s", path, line_number, reason);
    $fatal(1, "warpi_model cannot use its parameter file");
  endtask

  task automatic split(input string line);
    int start;
    byte character;
    words.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      character = (i < line.len()) ? line[i] : " ";
      // space, tab, line feed and carriage return by value, because Icarus reads "\r" as r
      if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
        if (start >= 0) words.push_back(line.substr(start, i - 1));
        start = -1;
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  // %g stops at the first character it cannot use, so a second field catches trailing garbage.
  // Icarus reads "." as zero, so a digit is required as well.
  task automatic read_number(input string word, output bit ok, output real value);
    string rest;
    bit digit;
    digit = 0;
    for (int i = 0; i < word.len(); i++)
      if (word[i] >= "0" && word[i] <= "9") digit = 1;
    ok = digit && $sscanf(word, "%g%s", value, rest) == 1 && value == value
         && value < 1.0e300 && value > -1.0e300;
  endtask

  task automatic read_integer(input string word, output bit ok, output int value);
    string rest;
    ok = $sscanf(word, "%d%s", value, rest) == 1;
  endtask

  function automatic string line_text();
    string text;
    text = "";
    // Icarus mishandles ?: on strings, so this stays an if
    foreach (words[i])
      if (i == 0) text = words[i];
      else text = {text, " ", words[i]};
    return text;
  endfunction

  task automatic read_value(input string key, input bit positive, output real value);
    bit ok;
    if (words.size() == 0 || words[0] != key)
      refuse($sformatf("expected '%s', found '%s'", key, line_text()));
    if (words.size() != 2)
      refuse($sformatf("'%s' takes exactly one value, found '%s'", key, line_text()));
    read_number(words[1], ok, value);
    if (!ok)
      refuse($sformatf("%s value '%s' is not a number", key, words[1]));
    if (positive && value <= 0.0)
      refuse($sformatf("%s must be positive, found %s", key, words[1]));
  endtask

  task automatic read_code(input int expected);
    int found;
    bit ok;
    real value;
    if (words[0] == "end")
      refuse($sformatf("code %0d missing, 'end' found after code %0d", expected, expected - 1));
    ok = 0;
    if (words[0] == "code" && words.size() >= 2) read_integer(words[1], ok, found);
    if (!ok)
      refuse($sformatf("expected 'code %0d', found '%s'", expected, line_text()));
    if (found < expected)
      refuse($sformatf("code %0d repeated or out of order, expected code %0d", found, expected));
    if (found > expected)
      refuse($sformatf("code %0d missing, found code %0d", expected, found));
    if (words.size() != 8 || words[2] != "c1_f" || words[4] != "c2_f" || words[6] != "cin_f")
      refuse($sformatf("code %0d must read 'code %0d c1_f X c2_f X cin_f X', found '%s'",
                       found, found, line_text()));
    code_line[found] = line_number;
    for (int i = 3; i < 8; i += 2) begin
      read_number(words[i], ok, value);
      if (!ok)
        refuse($sformatf("code %0d %s value '%s' is not a number", found, words[i - 1], words[i]));
      if (value <= 0.0)
        refuse($sformatf("code %0d %s must be positive, found %s", found, words[i - 1], words[i]));
      case (i)
        3: c1_f[found] = value;
        5: c2_f[found] = value;
        7: cin_f[found] = value;
      endcase
    end
  endtask

  task automatic load_parameters();
    int file, item;
    string line;

    line_number = 0;
    if (path == "")
      refuse("no parameter file, set PARAMS or give +params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      refuse("cannot open the parameter file");

    // items in file order: header, corner, temp_c, l1_h, l2_h, k, large_signal, 32 codes, end
    item = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split(line);
      if (words.size() == 0) continue;
      if (words[0].substr(0, 0) == "#") begin
        if (item > 0) refuse("comment after the first item");
        continue;
      end

      case (item)
        0: if (line_text() != "warpi_model 1")
             refuse($sformatf("expected the header 'warpi_model 1', found '%s'", line_text()));
        1: begin
          if (words[0] != "corner" || words.size() != 2)
            refuse($sformatf("expected 'corner NAME', found '%s'", line_text()));
          corner = words[1];
        end
        2: read_value("temp_c", 0, temp_c);
        3: read_value("l1_h", 1, l1_h);
        4: read_value("l2_h", 1, l2_h);
        5: begin
          read_value("k", 1, k);
          if (k >= 1.0) refuse($sformatf("k must be below 1, found %s", words[1]));
        end
        6: read_value("large_signal", 1, large_signal);
        7 + CODES: if (line_text() != "end")
          refuse($sformatf("expected 'end' after code %0d, found '%s'", CODES - 1, line_text()));
        8 + CODES: refuse($sformatf("text after 'end': '%s'", line_text()));
        default: read_code(item - 7);
      endcase
      item++;
    end
    $fclose(file);

    if (item < 7 + CODES)
      refuse($sformatf("file ends before code %0d", CODES - 1));
    if (item < 8 + CODES)
      refuse("file ends without 'end'");
  endtask

  // frequency table
  task automatic tabulate();
    for (int i = 0; i < CODES; i++) begin
      line_number = code_line[i];
      frequency[i] = large_signal * f_eq5((1.0 + k)*l1_h, (1.0 + k)*l2_h, c1_f[i], c2_f[i], cin_f[i]);
      if (!(frequency[i] > 0.0 && frequency[i] < 1.0e15))
        refuse($sformatf("code %0d gives no real frequency", i));
      // Each sample must advance the phase by well under half a cycle, or the LO aliases.
      if (frequency[i] * SAMPLE_S > 0.25)
        refuse($sformatf("code %0d at %.3e Hz needs a sample period under %.3e s",
                         i, frequency[i], 0.25 / frequency[i]));
    end
  endtask

  initial begin
    path = PARAMS;
    if (path == "") void'($value$plusargs("params=%s", path));
    load_parameters();
    tabulate();
    loaded = 1;
  end

  always @(code, loaded)
    f_hz = (loaded && !$isunknown(code)) ? frequency[code] : 0.0;

  // phase accumulator and divider
  always @(posedge clk or negedge rst_n) begin
    real next;
    if (!rst_n) begin
      phase <= 0.0;
      div <= 1'b0;
    end else if (en !== 1'b1) begin
      phase <= 0.0;
    end else begin
      next = phase + f_hz * SAMPLE_S;
      if (next >= 1.0) begin
        next = next - 1.0;
        div <= ~div;
      end
      phase <= next;
    end
  end

  // LO waveform
  always @* begin
    lo_p = (rst_n === 1'b1 && en === 1'b1) ? LO_PEAK_V * $sin(2.0*PI*phase) : 0.0;
    lo_n = -lo_p;
  end

endmodule
