// Testbench of band_search's gain rule: each line of +cases gives three gain counts and a target; the counts
// are forced into the kept registers and a retune computes the code, printed with the reach decision.
`timescale 1ns/1ps

module gain_tb;

  import echlo_pkg::*;

  logic                    clk = 1'b0, cntclk = 1'b0, rst_n = 1'b0;
  logic                    retune = 1'b0;
  logic [TARGET_WIDTH-1:0] target = '0;
  logic                    busy, done, fail, force_vmid, force_low, force_high;
  logic [BAND_BITS-1:0]    band;
  logic [ICODE_BITS-1:0]   icode;
  logic [COUNT_BITS-1:0]   count_mid;

  band_search dut (
    .clk(clk), .rst_n(rst_n), .cntclk(cntclk), .count_rst_n(rst_n), .start(1'b0), .cold(1'b0), .cancel(1'b0),
    .retune(retune), .target(target), .band_override(1'b0), .band_value('0), .icode_override(1'b0),
    .icode_value('0), .busy(busy), .done(done), .fail(fail), .band(band), .icode(icode), .count_mid(count_mid),
    .force_vmid(force_vmid), .force_low(force_low), .force_high(force_high)
  );

  always #5 clk = ~clk;

  string path;
  int    file, low, mid, high, aim, cycles, cases = 0;

  initial begin
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "missing +cases");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    #22 rst_n = 1'b1;
    while ($fscanf(file, "%d %d %d %d\n", low, mid, high, aim) == 4) begin
      @(negedge clk);
      force dut.count_low    = COUNT_BITS'(low);
      force dut.count_mid    = COUNT_BITS'(mid);
      force dut.count_high   = COUNT_BITS'(high);
      force dut.counts_valid = 1'b1;
      target = TARGET_WIDTH'(aim);
      retune = 1'b1;
      @(negedge clk);
      retune = 1'b0;
      cycles = 0;
      while (dut.state != dut.IDLE && cycles < 1000) begin
        @(negedge clk);
        cycles++;
      end
      $display("gain %0d %0d %0d %0d icode=%0d reach=%0d cycles=%0d", low, mid, high, aim, icode, dut.reach, cycles);
      cases++;
    end
    $display("done %0d", cases);
    $finish;
  end

endmodule
