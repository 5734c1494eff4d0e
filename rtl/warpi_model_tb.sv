// Self-checking testbench of the Warpi real-number model

`timescale 1fs / 1fs

module warpi_model_tb #(
  parameter GOOD = "tests/cases/model/good.txt",
  parameter SCALED = "tests/cases/model/large_signal.txt"
);

  import warpi_model_pkg::*;

  localparam real SAMPLE_S = 0.25e-12;
  localparam int HALF_PERIOD_FS = 125;
  localparam real TOLERANCE = 1.0e-6;

  // the good case's network, as written in its file
  localparam real FILE_L1 = 30.0e-12;
  localparam real FILE_L2 = 6.0e-12;
  localparam real FILE_K = 0.85;
  localparam real FILE_C1 = 20.0e-15;
  localparam real FILE_SCALAR = 0.95;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [4:0] code = 5'd0;
  real f_hz, lo_p, lo_n;
  logic div;
  real scaled_f_hz;

  warpi_model #(.PARAMS(GOOD), .SAMPLE_S(SAMPLE_S)) dut (
    .clk, .rst_n, .en, .code, .f_hz, .lo_p, .lo_n, .div
  );

  warpi_model #(.PARAMS(SCALED), .SAMPLE_S(SAMPLE_S)) scaled (
    .clk, .rst_n, .en(1'b0), .code, .f_hz(scaled_f_hz), .lo_p(), .lo_n(), .div()
  );

  always #HALF_PERIOD_FS clk = ~clk;

  task automatic fail(input string reason);
    $display("FAIL warpi_model_tb: %s", reason);
    $fatal(1, "warpi_model_tb failed");
  endtask

  function automatic real relative(real value, real reference);
    return (value - reference) / reference;
  endfunction

  function automatic bit close(real value, real reference, real tolerance);
    real error;
    error = relative(value, reference);
    return error <= tolerance && error >= -tolerance;
  endfunction

  // Second derivation: the real part of the tank impedance's denominator in w^2 is
  // x^2 L1'L2'(C1'C2' + C1'Cin + C2'Cin) - x (C1'L1' + C1'L2' + C2'L1' + Cin L2') + 1, which is 1
  // at x = 0 and negative at its vertex, so we bisect for the lower root between the two.
  function automatic real f_reference(real l1, real l2, real k, real c1, real c2, real cin);
    real l1p, l2p, quartic, quadratic, low, high, middle;
    l1p = (1.0 + k) * l1;
    l2p = (1.0 + k) * l2;
    quartic = l1p * l2p * (c1*c2 + c1*cin + c2*cin);
    quadratic = c1*l1p + c1*l2p + c2*l1p + cin*l2p;
    low = 0.0;
    high = quadratic / (2.0 * quartic);
    repeat (200) begin
      middle = 0.5 * (low + high);
      if (quartic*middle*middle - quadratic*middle + 1.0 > 0.0) low = middle;
      else high = middle;
    end
    return $sqrt(0.5 * (low + high)) / (2.0 * PI);
  endfunction

  function automatic real model_eq5(real l1, real l2, real k, real c1, real c2, real cin);
    return f_eq5((1.0 + k) * l1, (1.0 + k) * l2, c1, c2, cin);
  endfunction

  function automatic real file_c2(int index);
    return (85.0 + 1.5 * index) * 1.0e-15;
  endfunction

  function automatic real file_cin(int index);
    return (25.0 + 0.1 * index) * 1.0e-15;
  endfunction

  // equation against the second derivation
  task automatic check_equation();
    real l1, l2, k, c1, c2, cin, base, doubled, swapped;
    l1 = 30.0e-12;
    l2 = 6.0e-12;
    k = 0.85;
    c1 = 20.0e-15;
    c2 = 60.0e-15;
    cin = 25.0e-15;

    base = model_eq5(l1, l2, k, c1, c2, cin);
    if (!close(base, f_reference(l1, l2, k, c1, c2, cin), TOLERANCE))
      fail($sformatf("known network gives %.9e Hz, second derivation %.9e Hz",
                     base, f_reference(l1, l2, k, c1, c2, cin)));

    // Doubling C2' moves f by about 24 %, so a slip in any C2' term shows at 1e-6.
    doubled = model_eq5(l1, l2, k, c1, 2.0 * c2, cin);
    if (!close(doubled, f_reference(l1, l2, k, c1, 2.0 * c2, cin), TOLERANCE))
      fail($sformatf("doubled C2' gives %.9e Hz, second derivation %.9e Hz",
                     doubled, f_reference(l1, l2, k, c1, 2.0 * c2, cin)));
    if (close(doubled, base, 0.1))
      fail($sformatf("doubled C2' moves f only from %.9e to %.9e Hz", base, doubled));

    swapped = model_eq5(l2, l1, k, c1, c2, cin);
    if (!close(swapped, f_reference(l2, l1, k, c1, c2, cin), TOLERANCE))
      fail($sformatf("swapped windings give %.9e Hz, second derivation %.9e Hz",
                     swapped, f_reference(l2, l1, k, c1, c2, cin)));
    if (close(swapped, base, 0.01))
      fail($sformatf("swapping L1 and L2 moves f only from %.9e to %.9e Hz", base, swapped));

    if (!close(model_eq5(l1, l2, 0.0, c1, c2, cin), f_reference(l1, l2, 0.0, c1, c2, cin), TOLERANCE))
      fail("uncoupled windings disagree with the second derivation");
    if (close(model_eq5(l1, l2, 0.0, c1, c2, cin), base, 0.1))
      fail("the coupling k does not move f");

    $display("known network %.9e Hz, doubled C2' %.9e Hz, swapped windings %.9e Hz",
             base, doubled, swapped);
  endtask

  // frequency table from the good case
  task automatic check_table();
    real previous, expected;
    previous = 0.0;
    for (int i = 0; i < CODES; i++) begin
      code = i;
      #1;
      expected = f_reference(FILE_L1, FILE_L2, FILE_K, FILE_C1, file_c2(i), file_cin(i));
      if (!close(f_hz, expected, TOLERANCE))
        fail($sformatf("code %0d gives %.9e Hz, second derivation %.9e Hz", i, f_hz, expected));
      if (!close(scaled_f_hz, FILE_SCALAR * f_hz, 1.0e-12))
        fail($sformatf("code %0d with large_signal %.2f gives %.9e Hz against %.9e Hz",
                       i, FILE_SCALAR, scaled_f_hz, f_hz));
      if (i > 0 && !(f_hz < previous))
        fail($sformatf("code %0d at %.9e Hz is not below code %0d at %.9e Hz",
                       i, f_hz, i - 1, previous));
      previous = f_hz;
    end
    code = 0;
    #1;
    if (!(f_hz > previous))
      fail("code 0 is not above code 31");
    $display("code 0 %.9e Hz, code 31 %.9e Hz", f_hz, previous);
  endtask

  // outputs held while disabled
  task automatic check_quiet(input int cycles, input string state);
    logic held;
    @(negedge clk);
    held = div;
    repeat (cycles) begin
      @(negedge clk);
      if ($isunknown(div)) fail($sformatf("divided output unknown %s", state));
      if (div !== held) fail($sformatf("divided output toggles %s", state));
      if (lo_p != 0.0 || lo_n != 0.0)
        fail($sformatf("LO at %.3e V %s", lo_p - lo_n, state));
    end
  endtask

  // LO and divided periods while enabled
  task automatic check_running(input int periods);
    real previous_lo, crossing, first_crossing, last_crossing, first_rise, last_rise, peak;
    real lo_period, div_period;
    int crossings, rises;
    logic previous_div;

    crossings = 0;
    rises = 0;
    peak = 0.0;
    @(negedge clk);
    previous_lo = lo_p;
    previous_div = div;
    while (crossings < periods + 1) begin
      @(negedge clk);
      if ($isunknown(div)) fail("divided output unknown while enabled");
      if (lo_p > peak) peak = lo_p;
      if (previous_lo < 0.0 && lo_p >= 0.0) begin
        crossing = $realtime * 1.0e-15 - SAMPLE_S * lo_p / (lo_p - previous_lo);
        if (crossings == 0) first_crossing = crossing;
        last_crossing = crossing;
        crossings++;
      end
      if (previous_div === 1'b0 && div === 1'b1) begin
        if (rises == 0) first_rise = $realtime * 1.0e-15;
        last_rise = $realtime * 1.0e-15;
        rises++;
      end
      previous_lo = lo_p;
      previous_div = div;
    end

    if (peak < 0.1) fail($sformatf("LO peak only %.3f V while enabled", peak));
    if (rises < 3) fail($sformatf("divided output rose only %0d times in %0d LO periods", rises, periods));
    lo_period = (last_crossing - first_crossing) / (crossings - 1);
    div_period = (last_rise - first_rise) / (rises - 1);
    if (!close(lo_period, 1.0 / f_hz, 0.01))
      fail($sformatf("LO period %.4e s at %.9e Hz", lo_period, f_hz));
    if (!close(div_period, 2.0 * lo_period, 0.01))
      fail($sformatf("divided period %.4e s against LO period %.4e s", div_period, lo_period));
    $display("code %0d LO period %.4e s, divided period %.4e s", code, lo_period, div_period);
  endtask

  initial begin
    check_equation();

    // reset
    #(4 * HALF_PERIOD_FS);
    if ($isunknown(div) || div !== 1'b0) fail($sformatf("divided output %b in reset", div));
    if (lo_p != 0.0 || lo_n != 0.0) fail("LO not zero in reset");
    en = 1'b1;
    check_quiet(20, "in reset with en high");
    en = 1'b0;

    check_table();

    @(negedge clk) rst_n = 1'b1;
    check_quiet(200, "while en is low");

    code = 16;
    @(negedge clk) en = 1'b1;
    check_running(64);
    code = 0;
    check_running(64);
    code = 31;
    check_running(64);

    @(negedge clk) en = 1'b0;
    check_quiet(200, "after en falls");

    @(negedge clk) en = 1'b1;
    check_running(8);
    rst_n = 1'b0;
    #1;
    if (div !== 1'b0 || lo_p != 0.0) fail("reset while enabled leaves the outputs running");

    $display("PASS warpi_model_tb");
    $finish(0);
  end

endmodule
