// The model bench's runs of the model (model/bench.py): sisfeed driven by a differential sine
// about VDD/2, CLK static or at 512 kHz, its samples written to a file from +from_us on, one every
// +every_ns, until +to_us.
//   +freq=HZ +amp=V (peak, differential) +clk=high|low|run +file=NAME
// Columns: t (s), vin = VIP - VIN, e = INP - INN, vout = OUTP - OUTN, vload (the load capacitors').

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
