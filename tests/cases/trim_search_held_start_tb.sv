`timescale 1ns/1ps

// start held high through done, then a second rising edge
module trim_search_held_start_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic [4:0] trim;
  logic done;

  trim_search dut (.clk(~clk), .rst_n(rst_n), .start(start), .msb(trim <= 5'd19), .trim(trim), .done(done));

  initial begin
    #1 forever begin
      clk = 1'b1;
      #20 clk = 1'b0;
      #20;
    end
  end

  initial begin
    #200000 $fatal(1, "search not done");
  end

  initial begin
    #2.1 rst_n = 1'b0;
    #2.0 rst_n = 1'b1;
    #2.0 start = 1'b1;

    @(posedge done) $display("done code %0d", trim);
    repeat (20) @(negedge clk);
    #5 $display("held code %0d done %0d", trim, done);

    #5 start = 1'b0;
    repeat (3) @(negedge clk);
    #5 start = 1'b1;
    repeat (3) @(negedge clk);
    #5;
    $display("restarted code %0d done %0d", trim, done);

    @(posedge done) $display("done code %0d", trim);
    $finish(0);
  end
endmodule
