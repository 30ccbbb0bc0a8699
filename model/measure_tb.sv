// measure_tb: the model bench's runs of the model
// +freq +amp (differential peak) +clk=high|low|run +file +from_us +to_us +every_ns

`timescale 1ns / 1ps

module measure_tb #(
    parameter real RIN_SCALE = 1.0,
    parameter real DT_NS = 10.0,
    parameter real NOISE = 1.0
);
  real vdd, vss, vip, vin, outp, outn;
  logic clk;
  real freq, amp, from_us, to_us, every_ns;
  string mode, file;
  integer out;
  real t;

  sisfeed #(.DT_NS(DT_NS), .RIN_SCALE(RIN_SCALE), .NOISE(NOISE)) dut (
      .VDD(vdd), .VSS(vss), .VIP(vip), .VIN(vin), .CLK(clk), .OUTP(outp), .OUTN(outn));

  initial begin
    if (!$value$plusargs("freq=%f", freq) || !$value$plusargs("amp=%f", amp)
        || !$value$plusargs("clk=%s", mode) || !$value$plusargs("file=%s", file)
        || !$value$plusargs("from_us=%f", from_us) || !$value$plusargs("to_us=%f", to_us)
        || !$value$plusargs("every_ns=%f", every_ns))
      $fatal(1, "measure_tb: needs +freq +amp +clk +file +from_us +to_us +every_ns");
    if (mode != "high" && mode != "low" && mode != "run") $fatal(1, "measure_tb: +clk=%s", mode);
    vdd = dut.VDD0;
    vss = 0.0;
    clk = (mode == "low") ? 1'b0 : 1'b1;
    out = $fopen(file, "w");
    if (out == 0) $fatal(1, "measure_tb: cannot write %s", file);
    $fwrite(out, "t vin e vout vload\n");
  end

  // 512 kHz
  always #976.5625 if (mode == "run") clk = ~clk;

  always #(DT_NS) begin
    t = $realtime * 1e-9;
    vip = vdd / 2.0 + amp / 2.0 * $sin(6.283185307179586 * freq * t);
    vin = vdd / 2.0 - amp / 2.0 * $sin(6.283185307179586 * freq * t);
  end

  initial begin
    #(from_us * 1000.0);
    forever begin
      $fwrite(out, "%.12e %.9e %.9e %.9e %.9e\n", $realtime * 1e-9, vip - vin, dut.e, outp - outn, dut.vload);
      if ($realtime >= to_us * 1000.0) begin
        $fclose(out);
        $finish;
      end
      #(every_ns);
    end
  end
endmodule
