`timescale 1ns / 1ps

module davric_solve_tb;

  localparam real PERIOD = 200.0;
  localparam int MAX_CLOCKS = 1000;

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic              enable = 1'b0;
  logic [2:0]        pair_shift = 3'd0;
  logic [5:0]        kept = 6'd0;
  logic signed [9:0] sums [13];
  logic [17:0]       multiplicand, beta;
  logic [35:0]       product;
  logic              rotate, done, fail;

  // the controller's multiplier and its S(2)..S(14) register, S(14) at the top
  assign product = multiplicand * beta;

  davric_solve dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .pair_shift(pair_shift),
      .coefficient(sums[12]),
      .kept(kept),
      .product(product),
      .multiplicand(multiplicand),
      .rotate(rotate),
      .beta(beta),
      .done(done),
      .fail(fail)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    if (rotate) begin
      for (int i = 1; i < 13; i++) sums[i] <= sums[i-1];
      sums[0] <= sums[12];
    end
  end

  // each case line: pair_shift kept S(2) .. S(14)
  initial begin
    string cases_path, log_path;
    integer cases_file, log_file, status, clocks, value;
    logic failed;
    if (!$value$plusargs("cases=%s", cases_path) || !$value$plusargs("log=%s", log_path)) begin
      $display("ERROR +cases= and +log= are required");
      $fatal(1);
    end
    cases_file = $fopen(cases_path, "r");
    log_file = $fopen(log_path, "w");
    if (cases_file == 0 || log_file == 0) begin
      $display("ERROR cannot open the case or log file");
      $fatal(1);
    end

    while (!$feof(cases_file)) begin
      status = $fscanf(cases_file, "%d", value);
      if (status != 1) break;
      pair_shift = 3'(value);
      status = $fscanf(cases_file, "%d", value);
      kept = 6'(value);
      for (int k = 2; k <= 14; k++) begin
        status = status & $fscanf(cases_file, "%d", value);
        sums[k - 2] = 10'(value);
      end
      if (status != 1) begin
        $display("ERROR unparsed case line");
        $fatal(1);
      end

      @(negedge clk);
      rst_n = 1'b0;
      #1 rst_n = 1'b1;
      enable = 1'b1;
      clocks = 0;
      while (!done) begin
        @(posedge clk);
        #1 clocks = clocks + 1;
        if (clocks > MAX_CLOCKS) begin
          $display("ERROR no result within %0d clocks", MAX_CLOCKS);
          $fatal(1);
        end
      end
      failed = fail;
      @(posedge clk);
      #1 enable = 1'b0;
      if ($isunknown({beta, failed})) begin
        $display("ERROR unknown result");
        $fatal(1);
      end
      $fdisplay(log_file, "%0d %0d %0d", beta, failed, clocks + 1);
    end
    $fdisplay(log_file, "END");
    $fclose(log_file);
    $finish;
  end

endmodule
