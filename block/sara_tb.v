// Testbench of the SARA block (any version, RTL or gate level) against the
// reference model's vectors (tests/cases/sara_vectors.txt, written by
// budl.shifter_model: control data expected, hex).
//
//   vvp sim +vectors=PATH
//
// Each clock cycle: the input registers capture a vector at the capture
// edge of clk: rising, or falling when compiled with SARA_FALLING_EDGE
// (budl.block_synth defines it for falling-edge registers).  The dynamic
// versions (compiled with their SARA_* define) get dyn_clk: precharge (0)
// from 1/8 period after that edge, evaluation (1) from the opposite edge
// until 1/8 period after the next capture edge, where the output registers
// capture the result.  The output is checked a quarter period after that edge.  Prints "SARA PASS <n> vectors" or "SARA FAIL <m> of <n>",
// or "SARA FAIL: <file>:<line>: ..." for a line of the vectors file that is neither a comment nor a vector.
`timescale 1ns/10ps

module sara_tb;
  parameter PERIOD = 20.0;
  parameter MAX_VECTORS = 1024;

  reg clk = 1'b0, rst_n = 1'b0;
  reg [15:0] data_in = 16'h0;
  reg [5:0] ctrl_in = 6'h0;
  wire [15:0] data_out;

  reg [7:0] control [0:MAX_VECTORS - 1];
  reg [15:0] data [0:MAX_VECTORS - 1], expected [0:MAX_VECTORS - 1];
  integer n, i, fd, got, failures, line_no, k, c, d, e;
  reg [8 * 512 - 1:0] path;
  reg [8 * 256 - 1:0] line, rest;
  reg [15:0] head;

  always #(PERIOD / 2) clk = ~clk;

`ifdef SARA_D3L
  `define SARA_DYNAMIC
`elsif SARA_D3LIN
  `define SARA_DYNAMIC
`elsif SARA_DOMINO
  `define SARA_DYNAMIC
`elsif SARA_EXERCISER
  `define SARA_DYNAMIC
`endif
`ifdef SARA_FALLING_EDGE
  `define SARA_CAPTURE negedge
  `define SARA_LAUNCH posedge
`else
  `define SARA_CAPTURE posedge
  `define SARA_LAUNCH negedge
`endif
`ifdef SARA_DYNAMIC
  reg dyn_clk = 1'b0;
  always @(`SARA_LAUNCH clk) dyn_clk <= 1'b1;
  always @(`SARA_CAPTURE clk) dyn_clk <= #(PERIOD / 8) 1'b0;
  sara_block dut (.clk(clk), .rst_n(rst_n), .data_in(data_in), .ctrl_in(ctrl_in), .data_out(data_out),
                  .dyn_clk(dyn_clk));
`else
  sara_block dut (.clk(clk), .rst_n(rst_n), .data_in(data_in), .ctrl_in(ctrl_in), .data_out(data_out));
`endif

  task read_vectors;
    begin
      if (!$value$plusargs("vectors=%s", path)) begin
        $display("SARA FAIL: no +vectors=PATH");
        $finish;
      end
      fd = $fopen(path, "r");
      if (fd == 0) begin
        $display("SARA FAIL: cannot open %0s", path);
        $finish;
      end
      // A line is a comment (starting with //) or exactly three hex words:
      // control (6 bits), data and expected (16 bits).  Any other line ends the
      // run as a failure, so that a garbled vector is never dropped unseen.
      n = 0;
      line_no = 0;
      while ($fgets(line, fd)) begin
        line_no = line_no + 1;
        head = 16'h0;  // the line's first two characters ($fgets fills the register from the right)
        for (k = 255; k > 0; k = k - 1)
          if (head == 16'h0 && line[8 * k +: 8] != 8'h0) head = line[8 * k - 8 +: 16];
        if (head != "//") begin
          got = $sscanf(line, "%h %h %h %s", c, d, e, rest);
          if (got != 3 || ^{c, d, e} === 1'bx || c > 63 || d > 16'hffff || e > 16'hffff || n == MAX_VECTORS) begin
            $display("SARA FAIL: %0s:%0d: not a vector (control data expected, hex) or past %0d vectors: %0s",
                     path, line_no, MAX_VECTORS, line);
            $finish;
          end
          control[n] = c;
          data[n] = d;
          expected[n] = e;
          n = n + 1;
        end
      end
      $fclose(fd);
    end
  endtask

  initial begin
    read_vectors;
    failures = 0;
    // Reset over two capture edges, inputs changing only mid-precharge.
    #(PERIOD * 2 + PERIOD / 4) rst_n = 1'b1;
    for (i = 0; i < n + 1; i = i + 1) begin
      if (i < n) begin
        ctrl_in = control[i][5:0];
        data_in = data[i];
      end
      @(`SARA_CAPTURE clk);  // vector i into the input registers; vector i-1 out
      #(PERIOD / 4);
      if (i > 0 && data_out !== expected[i - 1]) begin
        failures = failures + 1;
        $display("mismatch: control %02h data %04h: got %04h, expected %04h",
                 control[i - 1], data[i - 1], data_out, expected[i - 1]);
      end
    end
    if (n == 0) $display("SARA FAIL: no vectors in %0s", path);
    else if (failures == 0) $display("SARA PASS %0d vectors", n);
    else $display("SARA FAIL %0d of %0d", failures, n);
    $finish;
  end
endmodule
