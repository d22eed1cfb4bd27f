`timescale 1ps / 1fs

module lo_model #(
  // transformer, differential (H)
  parameter real L_PRIMARY = 122.0e-12,
  parameter real L_SECONDARY = 488.0e-12,
  parameter real L_MUTUAL = 183.0e-12,

  // pair, floating capacitor, buffer input and wires, differential (F)
  parameter real C_PRIMARY = 457.0e-15,
  parameter real C_SECONDARY = 247.0e-15,
  parameter real C_MUTUAL = 70.0e-15,

  // trim on the primary
  parameter real C_TRIM = 283.0e-15,
  parameter real C_TRIM_BIT0 = 6.0e-15,
  parameter real C_TRIM_BIT1 = 12.0e-15,
  parameter real C_TRIM_BIT2 = 24.0e-15,

  // bank on the secondary: band 1 at code 0, the band-0 element and the code bits
  parameter real C_BANK = 281.0e-15,
  parameter real C_BAND0 = 80.0e-15,
  parameter real C_BANK_BIT0 = 4.9e-15,
  parameter real C_BANK_BIT1 = 9.7e-15,
  parameter real C_BANK_BIT2 = 19.5e-15,
  parameter real C_BANK_BIT3 = 39.0e-15,
  parameter real C_BANK_BIT4 = 78.0e-15,

  // effective secondary capacitance left over by the cells, one value a band
  parameter real C_OFFSET_BAND0 = -17.0e-15,
  parameter real C_OFFSET_BAND1 = -17.0e-15,

  // timing-noise coefficient c (s): an output period of T carries c T of jitter variance
  parameter real JITTER_BAND0 = 1.0e-19,
  parameter real JITTER_BAND1 = 1.0e-19,

  // enable to 90% of the output amplitude (s) at codes 0, 16 and 31
  parameter real START_BAND0_CODE0 = 11.0e-9,
  parameter real START_BAND0_CODE16 = 12.0e-9,
  parameter real START_BAND0_CODE31 = 12.0e-9,
  parameter real START_BAND1_CODE0 = 10.0e-9,
  parameter real START_BAND1_CODE16 = 9.0e-9,
  parameter real START_BAND1_CODE31 = 10.0e-9,

  // third-harmonic amplitude into 50 ohm (V)
  parameter real AMPLITUDE = 0.17,
  parameter integer SEED = 1
) (
  input logic en,
  input logic band,
  input logic [4:0] code,
  input logic [2:0] trim,
  output real rf_out,
  output real frequency,
  output real phase,
  output logic clock,
  output logic ready
);

  localparam real PI = 3.14159265358979;
  localparam real HARMONIC = 3.0;

  function automatic real bit_sum(input logic [4:0] bits, input real w0, input real w1,
                                  input real w2, input real w3, input real w4);
    return bits[0] * w0 + bits[1] * w1 + bits[2] * w2 + bits[3] * w3 + bits[4] * w4;
  endfunction

  function automatic real primary(input logic [2:0] trim_code);
    return C_PRIMARY + C_TRIM
           + bit_sum({2'b00, trim_code}, C_TRIM_BIT0, C_TRIM_BIT1, C_TRIM_BIT2, 0.0, 0.0);
  endfunction

  function automatic real secondary(input logic band_select, input logic [4:0] bank_code);
    real value;
    value = C_SECONDARY + C_BANK
            + bit_sum(bank_code, C_BANK_BIT0, C_BANK_BIT1, C_BANK_BIT2, C_BANK_BIT3, C_BANK_BIT4);
    return band_select ? value + C_OFFSET_BAND1 : value + C_BAND0 + C_OFFSET_BAND0;
  endfunction

  // low resonance of the coupled tanks: the larger root of det(I - w^2 L C) = 0 in 1 / w^2
  function automatic real fundamental(input logic band_select, input logic [4:0] bank_code,
                                      input logic [2:0] trim_code);
    real c1, c2, trace, determinant, root;
    c1 = primary(trim_code);
    c2 = secondary(band_select, bank_code);
    trace = L_PRIMARY * c1 + L_SECONDARY * c2 + 2.0 * L_MUTUAL * C_MUTUAL;
    determinant = (L_PRIMARY * L_SECONDARY - L_MUTUAL * L_MUTUAL)
                  * (c1 * c2 - C_MUTUAL * C_MUTUAL);
    root = (trace + $sqrt(trace * trace - 4.0 * determinant)) / 2.0;
    return 1.0 / (2.0 * PI * $sqrt(root));
  endfunction

  function automatic real start_delay(input logic band_select, input logic [4:0] bank_code);
    real first, centre, last;
    first = band_select ? START_BAND1_CODE0 : START_BAND0_CODE0;
    centre = band_select ? START_BAND1_CODE16 : START_BAND0_CODE16;
    last = band_select ? START_BAND1_CODE31 : START_BAND0_CODE31;
    if (bank_code <= 16)
      return first + (centre - first) * bank_code / 16.0;
    return centre + (last - centre) * (bank_code - 16) / 15.0;
  endfunction

  integer seed = SEED;
  real cycle_start;
  real period;
  real sigma;
  real step;
  integer quarter;

  // output edges are due at absolute times, so rounding to the time precision never accumulates
  task automatic wait_until(input real due);
    if (due > $realtime)
      #(due - $realtime);
  endtask

  always begin : oscillator
    clock = 1'b0;
    ready = 1'b0;
    rf_out = 0.0;
    frequency = 0.0;
    phase = 0.0;
    wait (en === 1'b1);

    fork : running
      begin
        wait_until($realtime + start_delay(band, code) * 1.0e12);
        ready = 1'b1;
        cycle_start = $realtime;
        forever begin
          frequency = HARMONIC * fundamental(band, code, trim);
          period = 1.0e12 / frequency;
          sigma = $sqrt((band ? JITTER_BAND1 : JITTER_BAND0) * period * 1.0e-12) * 1.0e12;
          step = period + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
          for (quarter = 0; quarter < 4; quarter = quarter + 1) begin
            clock = (quarter < 2);
            rf_out = (quarter == 1) ? AMPLITUDE : (quarter == 3) ? -AMPLITUDE : 0.0;
            wait_until(cycle_start + step * (quarter + 1) / 4.0);
          end
          cycle_start = cycle_start + step;
          phase = phase + 1.0;
        end
      end
      begin
        wait (en !== 1'b1);
      end
    join_any
    disable running;
  end

endmodule
