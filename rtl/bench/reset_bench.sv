// Reset test that counts the controller's outputs left unknown after rst_n.
`timescale 1ns / 1ps

module reset_bench;

  localparam real ClockPeriod = 250.0;  // ns, 4 MHz
  localparam int  Outputs     = 12;     // output bits, code counted bit by bit

  logic       clk = 1'b0;
  logic       run_clock = 1'b0;
  logic       rst_n = 1'b1;
  logic       cal_en = 1'b0;
  logic       bypass = 1'b0;
  logic       test_code_en = 1'b0;
  logic [5:0] test_code = 6'd0;
  logic       cmp_out = 1'b0;
  logic [5:0] code;
  logic       cal_done;
  logic       det_en;
  logic       int_rst;
  logic       chop;
  logic       strobe;
  logic       decision;

  cal_controller dut (
      .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .bypass(bypass), .test_code_en(test_code_en),
      .test_code(test_code), .cmp_out(cmp_out), .code(code), .cal_done(cal_done), .det_en(det_en),
      .int_rst(int_rst), .chop(chop), .strobe(strobe), .decision(decision));

  always #(ClockPeriod / 2) if (run_clock) clk = ~clk;

  // An output bit counts once, however many samples find it unknown.
  logic [Outputs-1:0] unknown = '0;

  task automatic sample(input string when);
    logic [Outputs-1:0] outputs;
    outputs = {decision, strobe, chop, int_rst, det_en, cal_done, code};
    for (int index = 0; index < Outputs; index++) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown[index]) $display("FAIL %s: output bit %0d is %b", when, index, outputs[index]);
        unknown[index] = 1'b1;
      end
    end
  endtask

  initial begin
    // The registers start unknown and the clock stands still until reset is released.
    #20 rst_n = 1'b0;
    #10 sample("in reset");
    bypass = 1'b1;
    #10 sample("in reset, bypass high");
    bypass = 1'b0;
    run_clock = 1'b1;
    repeat (2) @(posedge clk);
    #10 sample("in reset, clock running");

    @(negedge clk);
    rst_n = 1'b1;
    #10 sample("after reset");
    for (int edge_count = 1; edge_count <= 8; edge_count++) begin
      @(posedge clk);
      #10 sample($sformatf("after clock edge %0d", edge_count));
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
