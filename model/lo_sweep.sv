`timescale 1ps / 1fs

module lo_sweep;
  localparam integer PERIODS = 400;

  logic en = 1'b0;
  logic band = 1'b0;
  logic [4:0] code = 5'd0;
  logic [2:0] trim = 3'd0;
  real rf_out, frequency, phase;
  logic clock, ready;
  integer trim0, trim1;
  integer band_index, code_index, count;
  real first;

  lo_model model (.en, .band, .code, .trim, .rf_out, .frequency, .phase, .clock, .ready);

  initial begin
    if (!$value$plusargs("trim0=%d", trim0) || !$value$plusargs("trim1=%d", trim1)) begin
      $display("error: +trim0= and +trim1= are needed");
      $finish;
    end

    for (band_index = 0; band_index < 2; band_index = band_index + 1) begin
      en = 1'b0;
      #100;
      band = band_index[0];
      trim = band_index ? trim1[2:0] : trim0[2:0];
      en = 1'b1;
      wait (ready === 1'b1);

      for (code_index = 0; code_index < 32; code_index = code_index + 1) begin
        code = code_index[4:0];
        repeat (3) @(posedge clock);
        first = $realtime;
        for (count = 0; count < PERIODS; count = count + 1)
          @(posedge clock);
        $display("fmodel_b%0d_c%0d_hz = %.9e", band_index, code_index,
                 PERIODS / (($realtime - first) * 1.0e-12));
      end
    end
    $finish;
  end
endmodule
