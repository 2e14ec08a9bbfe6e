`timescale 1ps/1ps

// Drives step_bend with the operands of a file and prints each result beside them.
module step_bend_tb;

  logic        ref_clk = 1'b1, rst_n = 1'b0, tag = 1'b0, tag_out;
  logic [15:0] step = '0, step_out, bend;
  logic [16:0] codes = '0;
  logic [11:0] unit_count = '0;

  step_bend dut (.*);

  initial begin
    string path;
    int fd, count, step_value, codes_value, unit_value;
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "step_bend_tb: no +vectors=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "step_bend_tb: cannot open %s", path);
    count = 0;
    #10 rst_n = 1'b1;
    while ($fscanf(fd, "%d %d %d\n", step_value, codes_value, unit_value) == 3) begin
      step       = 16'(step_value);
      codes      = 17'(codes_value);
      unit_count = 12'(unit_value);
      tag        = count[0];
      // two falling edges, one a stage
      repeat (2) begin
        #5 ref_clk = 1'b0;
        #5 ref_clk = 1'b1;
      end
      $display("bend %0d %0d %0d = %0d, step %0d, tag %0d", step_value, codes_value, unit_value, bend, step_out,
               tag_out == tag);
      count++;
    end
    $display("vectors = %0d", count);
    $finish;
  end

endmodule
