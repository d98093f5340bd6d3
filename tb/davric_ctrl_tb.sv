`timescale 1ns / 1ps

module davric_ctrl_tb;

  localparam real PERIOD = 200.0;
  localparam real VREF = 0.8;
  localparam int MAX_LEVELS = 1024;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp_hi = 1'b0;
  logic       cmp_lo = 1'b1;
  logic [1:0] cal_pairs = 2'd0;
  logic [3:0] test_force_cycle = 4'd0;
  logic [1:0] test_force_value = 2'b01;

  logic       m_idle, m_sample, m_first, m_amp, m_resamp, m_stop;
  logic       dac_p, dac_z, dac_n, cal, ramp_reset, ramp_hold;
  logic [9:0] dout;
  logic [5:0] dout_fine;
  logic       dout_valid, cal_busy, cal_fail;

  davric_ctrl dut (.*);

  // scenario
  real    gain = 2.0;
  real    dac_step = 0.8;
  real    offset_hi = 0.0;
  real    offset_lo = 0.0;
  real    offset_first_lo = 0.0;
  real    ramp_start = -0.3;
  real    ramp_rise = 0.0015;
  real    ramp_share = 1.0 / 21.0;
  real    levels [MAX_LEVELS];
  integer level_count = 0;
  integer max_clocks = 20000;
  integer seed = 1;
  logic [3:0] force_cycle = 4'd0;
  integer force_cycle_edge = 0;

  // analog state
  real    residue = 0.0;
  real    ramp = 0.0;
  integer level_index = 0;
  integer edges = 0;
  integer log_file;
  logic   released = 1'b0;
  integer valid_count = 0;
  logic   busy_seen_low = 1'b0;

  task automatic read_scenario(input string path);
    integer file, status;
    reg [8*32-1:0] key;
    real value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("ERROR cannot open scenario %0s", path);
      $fatal(1);
    end
    while (!$feof(file)) begin
      status = $fscanf(file, "%s %f\n", key, value);
      if (status == 2) begin
        case (key)
          "gain": gain = value;
          "dac_step": dac_step = value;
          "offset_hi": offset_hi = value;
          "offset_lo": offset_lo = value;
          "offset_first_lo": offset_first_lo = value;
          "ramp_start": ramp_start = value;
          "ramp_rise": ramp_rise = value;
          "ramp_share": ramp_share = value;
          "cal_pairs": cal_pairs = 2'($rtoi(value));
          "force_cycle": force_cycle = 4'($rtoi(value));
          "force_cycle_edge": force_cycle_edge = $rtoi(value);
          "force_value": test_force_value = 2'($rtoi(value));
          "max_clocks": max_clocks = $rtoi(value);
          "seed": seed = $rtoi(value);
          "level": begin
            if (level_count == MAX_LEVELS) begin
              $display("ERROR more than %0d levels", MAX_LEVELS);
              $fatal(1);
            end
            levels[level_count] = value;
            level_count = level_count + 1;
          end
          default: begin
            $display("ERROR unknown scenario key %0s", key);
            $fatal(1);
          end
        endcase
      end else if (status != -1) begin
        $display("ERROR unparsed scenario line");
        $fatal(1);
      end
    end
    $fclose(file);
  endtask

  function automatic logic outputs_unknown();
    return ^{m_idle, m_sample, m_first, m_amp, m_resamp, m_stop, dac_p, dac_z, dac_n, cal, ramp_reset,
             ramp_hold, dout, dout_fine, dout_valid, cal_busy, cal_fail} === 1'bx;
  endfunction

  // clock and reset
  always #(PERIOD / 2) clk = ~clk;

  initial begin
    string scenario, log_path;
    if (!$value$plusargs("scenario=%s", scenario) || !$value$plusargs("log=%s", log_path)) begin
      $display("ERROR +scenario= and +log= are required");
      $fatal(1);
    end
    read_scenario(scenario);
    if (force_cycle_edge == 0) test_force_cycle = force_cycle;
    log_file = $fopen(log_path, "w");
    if (log_file == 0) begin
      $display("ERROR cannot open log %0s", log_path);
      $fatal(1);
    end

    #1 rst_n = 1'b0;
    #4;
    if (outputs_unknown()) begin
      $display("ERROR unknown output during reset");
      $fatal(1);
    end

    // release at a falling edge so that the next rising edge is edge 1
    @(negedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    released = 1'b1;
    #1;
    if (outputs_unknown()) begin
      $display("ERROR unknown output after reset");
      $fatal(1);
    end
    $fdisplay(log_file, "RESET ok");
  end

  always @(posedge clk) begin
    if (released) edges <= edges + 1;
  end

  // The comparators strobe at the end of H and hold through the next H. Outside
  // clocks 1 to 14 they give random codes, so a capture in the wrong clock shows.
  always @(negedge clk) begin
    real threshold_lo;
    if (released && force_cycle_edge != 0 && edges == force_cycle_edge) test_force_cycle = force_cycle;
    #3;
    threshold_lo = -VREF / 4 + offset_lo + (m_first ? offset_first_lo : 0.0);
    if (m_first || m_resamp) begin
      cmp_hi = residue > VREF / 4 + offset_hi;
      cmp_lo = residue > threshold_lo;
    end else begin
      {cmp_hi, cmp_lo} = 2'($random(seed));
    end

    // amplify, sample and the ramp, in the A phase
    #20;
    if (released) begin
      if (outputs_unknown()) begin
        $display("ERROR unknown output at edge %0d", edges);
        $fatal(1);
      end
      $fdisplay(log_file, "C %0d %b%b%b%b%b%b %b%b%b %b%b%b %b%b%b %0d %0d %b%b", edges, m_idle,
                m_sample, m_first, m_amp, m_resamp, m_stop, cal, ramp_reset, ramp_hold, cal_busy,
                cal_fail, dout_valid, dac_p, dac_z, dac_n, dout, dout_fine, cmp_hi, cmp_lo);
      if (!cal_busy && !busy_seen_low) begin
        busy_seen_low = 1'b1;
        $fdisplay(log_file, "BETA %0d", dut.beta);
      end
      if (dout_valid) valid_count = valid_count + 1;
      if ((busy_seen_low && m_sample && valid_count >= level_count) || edges >= max_clocks) begin
        $fdisplay(log_file, "%0s %0d", edges >= max_clocks ? "TIMEOUT" : "END", edges);
        $fclose(log_file);
        $finish;
      end
    end

    if (m_amp) begin
      if (dac_p) residue = gain * residue - dac_step;
      else if (dac_n) residue = gain * residue + dac_step;
      else residue = gain * residue;
    end else if (m_sample) begin
      if (cal) begin
        residue = ramp;
        ramp = ramp * (1.0 - ramp_share);
      end else begin
        residue = levels[level_index % (level_count > 0 ? level_count : 1)];
        level_index = level_index + 1;
      end
    end

    if (ramp_reset) ramp = ramp_start;
    else if (!ramp_hold) ramp = ramp + ramp_rise;
  end

endmodule
