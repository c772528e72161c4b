`timescale 1ns/1ps

// clock, reset and start as the trim bench drives them; prints the index of
// every falling edge on which the search takes a sample
module trim_search_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [4:0] trim;
  logic done;
  int edge_index = 0;

  trim_search dut (.clk(~clk), .rst_n(rst_n), .start(start), .msb(trim > 5'd19), .trim(trim), .done(done));

  initial begin
    #1 forever begin
      clk = 1'b1;
      #20 clk = 1'b0;
      #20;
    end
  end

  initial begin
    #2.1 rst_n = 1'b0;
    #2.0 rst_n = 1'b1;
    #2.0 start = 1'b1;
    #60 start = 1'b0;
  end

  // ends two clocks after done, or after 100 us if done never comes
  initial begin
    fork
      @(posedge done) #80 $finish;
      #100000 $finish;
    join
  end

  always @(negedge clk) begin
    if (dut.state == 2'd2) $display("sample %0d", edge_index);
    edge_index <= edge_index + 1;
  end
endmodule
