// Testbench of the SARA block's designs (RTL or gate level) against the
// reference model's vectors (tests/cases/sara_vectors.txt, written by
// budl.shifter_model: control data expected, hex).
//
//   vvp sim +vectors=PATH
//
// The design is sara_static (one array, "static"), or sara_dynamic when
// compiled with SARA_DYNAMIC (four arrays: d3l, d3lin, domino, exerciser);
// every array gets the same vectors on its own ports, and its result is
// checked on its own.  Each clock cycle: the input registers capture a vector
// at the capture edge of clk: rising, or falling when compiled with
// SARA_FALLING_EDGE (budl.block_synth defines it for falling-edge registers).
// The dynamic arrays get dyn_clk: precharge (0) from 1/8 period after that
// edge, evaluation (1) from the opposite edge until 1/8 period after the next
// capture edge, where the output registers capture the result.  The outputs
// are checked a quarter period after that edge.  Prints, for each array,
// "SARA PASS <n> vectors: <array>" or "SARA FAIL <m> of <n>: <array>"; or
// once "SARA FAIL: <file>:<line>: ..." for a line of the vectors file that is
// neither a comment nor a vector.
`timescale 1ns/10ps

module sara_tb;
  parameter PERIOD = 20.0;
  parameter MAX_VECTORS = 1024;

  reg clk = 1'b0, rst_n = 1'b0;
  reg [15:0] data_in = 16'h0;
  reg [5:0] ctrl_in = 6'h0;

  reg [7:0] control [0:MAX_VECTORS - 1];
  reg [15:0] data [0:MAX_VECTORS - 1], expected [0:MAX_VECTORS - 1];
  integer n, i, fd, got, line_no, k, c, d, e, a;
  reg [8 * 512 - 1:0] path;
  reg [8 * 256 - 1:0] line, rest;
  reg [15:0] head;

  always #(PERIOD / 2) clk = ~clk;

`ifdef SARA_FALLING_EDGE
  `define SARA_CAPTURE negedge
  `define SARA_LAUNCH posedge
`else
  `define SARA_CAPTURE posedge
  `define SARA_LAUNCH negedge
`endif
`ifdef SARA_DYNAMIC
  localparam ARRAYS = 4;
  reg dyn_clk = 1'b0;
  always @(`SARA_LAUNCH clk) dyn_clk <= 1'b1;
  always @(`SARA_CAPTURE clk) dyn_clk <= #(PERIOD / 8) 1'b0;
  wire [16 * ARRAYS - 1:0] data_out;  // array a: data_out[16 * a +: 16], in the order of array_name
  sara_dynamic dut (.clk(clk), .rst_n(rst_n),
    .d3l_dyn_clk(dyn_clk), .d3l_data_in(data_in), .d3l_ctrl_in(ctrl_in), .d3l_data_out(data_out[15:0]),
    .d3lin_dyn_clk(dyn_clk), .d3lin_data_in(data_in), .d3lin_ctrl_in(ctrl_in), .d3lin_data_out(data_out[31:16]),
    .domino_dyn_clk(dyn_clk), .domino_data_in(data_in), .domino_ctrl_in(ctrl_in), .domino_data_out(data_out[47:32]),
    .exerciser_dyn_clk(dyn_clk), .exerciser_data_in(data_in), .exerciser_ctrl_in(ctrl_in),
    .exerciser_data_out(data_out[63:48]));

  function [8 * 9 - 1:0] array_name(input integer index);
    case (index)
      0: array_name = "d3l";
      1: array_name = "d3lin";
      2: array_name = "domino";
      default: array_name = "exerciser";
    endcase
  endfunction
`else
  localparam ARRAYS = 1;
  wire [15:0] data_out;
  sara_static dut (.clk(clk), .rst_n(rst_n), .data_in(data_in), .ctrl_in(ctrl_in), .data_out(data_out));

  function [8 * 9 - 1:0] array_name(input integer index);
    array_name = "static";
  endfunction
`endif
  integer failures [0:ARRAYS - 1];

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
    for (a = 0; a < ARRAYS; a = a + 1) failures[a] = 0;
    // Reset over two capture edges, inputs changing only mid-precharge.
    #(PERIOD * 2 + PERIOD / 4) rst_n = 1'b1;
    for (i = 0; i < n + 1; i = i + 1) begin
      if (i < n) begin
        ctrl_in = control[i][5:0];
        data_in = data[i];
      end
      @(`SARA_CAPTURE clk);  // vector i into the input registers; vector i-1 out
      #(PERIOD / 4);
      for (a = 0; a < ARRAYS && i > 0; a = a + 1)
        if (data_out[16 * a +: 16] !== expected[i - 1]) begin
          failures[a] = failures[a] + 1;
          $display("mismatch in %0s: control %02h data %04h: got %04h, expected %04h", array_name(a),
                   control[i - 1], data[i - 1], data_out[16 * a +: 16], expected[i - 1]);
        end
    end
    if (n == 0) $display("SARA FAIL: no vectors in %0s", path);
    else for (a = 0; a < ARRAYS; a = a + 1)
      if (failures[a] == 0) $display("SARA PASS %0d vectors: %0s", n, array_name(a));
      else $display("SARA FAIL %0d of %0d: %0s", failures[a], n, array_name(a));
    $finish;
  end
endmodule
