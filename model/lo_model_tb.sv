`timescale 1ps / 1fs

module lo_model_tb;
  localparam real JITTER = 1.0e-18;
  localparam integer PERIODS = 200;
  localparam integer JITTER_PERIODS = 2000;

  logic en;
  logic band;
  logic [4:0] code;
  logic [2:0] trim;
  real rf_out, frequency, phase;
  logic clock, ready;
  integer errors = 0;
  integer band_index, code_index, count;
  real first, last, measured, previous, enabled, sum, square, period, expected;

  lo_model #(.JITTER_BAND0(JITTER), .JITTER_BAND1(JITTER)) model (
    .en, .band, .code, .trim, .rf_out, .frequency, .phase, .clock, .ready
  );

  task automatic fail(input string message);
    $display("error at %0t: %s", $realtime, message);
    errors = errors + 1;
  endtask

  // unknown outputs while enabled
  always #5 begin
    if (en === 1'b1 && ($isunknown(clock) || $isunknown(ready)))
      fail("unknown output after enable");
    if (frequency != frequency || rf_out != rf_out)
      fail("real output is not a number");
  end

  task automatic measure(output real value);
    repeat (3) @(posedge clock);
    first = $realtime;
    repeat (PERIODS) @(posedge clock);
    value = PERIODS / (($realtime - first) * 1.0e-12);
  endtask

  initial begin
    // reset
    en = 1'b0;
    band = 1'b0;
    code = 5'd16;
    trim = 3'd7;
    #100;
    if (clock !== 1'b0 || ready !== 1'b0 || frequency != 0.0 || rf_out != 0.0)
      fail("outputs not at rest while disabled");

    // start-up delay
    en = 1'b1;
    enabled = $realtime;
    wait (ready === 1'b1);
    if ($realtime - enabled < 1.0e3)
      fail("ready within 1 ns of enable");

    // codes and bands
    for (band_index = 0; band_index < 2; band_index = band_index + 1) begin
      band = band_index[0];
      previous = 1.0e12;
      for (code_index = 0; code_index < 32; code_index = code_index + 1) begin
        code = code_index[4:0];
        measure(measured);
        if (measured >= previous)
          fail($sformatf("band %0d code %0d not below the code before it", band_index, code_index));
        if (measured / frequency - 1.0 > 1.0e-3 || frequency / measured - 1.0 > 1.0e-3)
          fail($sformatf("band %0d code %0d: edges at %g Hz, frequency output %g Hz",
                         band_index, code_index, measured, frequency));
        previous = measured;
      end
    end

    // jitter per period against its parameter
    band = 1'b0;
    code = 5'd16;
    repeat (3) @(posedge clock);
    last = $realtime;
    sum = 0.0;
    square = 0.0;
    for (count = 0; count < JITTER_PERIODS; count = count + 1) begin
      @(posedge clock);
      period = ($realtime - last) * 1.0e-12;
      last = $realtime;
      sum = sum + period;
      square = square + period * period;
    end
    period = sum / JITTER_PERIODS;
    measured = $sqrt(square / JITTER_PERIODS - period * period);
    expected = $sqrt(JITTER * period);
    if (measured < 0.8 * expected || measured > 1.2 * expected)
      fail($sformatf("period jitter %g s against %g s", measured, expected));

    // disable
    en = 1'b0;
    #50;
    if (clock !== 1'b0 || ready !== 1'b0 || frequency != 0.0)
      fail("outputs not at rest after disable");

    if (errors == 0)
      $display("lo_model_tb: pass");
    else
      $display("lo_model_tb: %0d errors", errors);
    $finish;
  end

  initial begin
    #2.0e6;
    fail("time-out");
    $display("lo_model_tb: %0d errors", errors);
    $finish;
  end
endmodule
