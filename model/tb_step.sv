// bombo-rail model load step
`timescale 1ns / 1ps

module tb_step;
  real vin;
  real iload;
  logic en;
  real vout;
  real iq;
  int wave;
  string path;

  bombo_rail dut (.vin(vin), .iload(iload), .en(en), .vout(vout), .iq(iq));

  // The transistors start from their operating point, the model from off, so the model starts up
  // first and its step and waveform run PREROLL_NS later. Its start-up takes up to 90 us.
  localparam real PREROLL_NS = 150000.0;

  // load of the transistor step: 0.1 mA, up to 10 mA over 40 to 41 us, down over 61 to 62 us
  function automatic real load_at(input real t_us);
    if (t_us < 40.0) return 0.1e-3;
    if (t_us < 41.0) return 0.1e-3 + 9.9e-3 * (t_us - 40.0);
    if (t_us < 61.0) return 10e-3;
    if (t_us < 62.0) return 10e-3 - 9.9e-3 * (t_us - 61.0);
    return 0.1e-3;
  endfunction

  // drive the load every step and enable at time zero
  initial begin
    vin = 1.7;
    en = 1'b1;
    iload = load_at(0.0);
    if (!$value$plusargs("wave=%s", path))
      $fatal(1, "tb_step: no +wave=FILE");
    wave = $fopen(path, "w");
    if (wave == 0)
      $fatal(1, "tb_step: can't open %s", path);
  end

  always #0.1 iload = load_at(($realtime - PREROLL_NS) / 1000.0);

  // write the output and quiescent current every 10 ns from the step's zero until 83 us
  initial begin
    #(PREROLL_NS + 0.05);
    forever begin
      $fdisplay(wave, "%.6e %.9e %.6e", ($realtime - PREROLL_NS) * 1e-9, vout, iq);
      if ($realtime >= PREROLL_NS + 83000.0) begin
        $fclose(wave);
        $finish;
      end
      #10;
    end
  end
endmodule
