// Counted DIV window
module midrune_window (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic [5:0]  settle,
  input  logic [10:0] length,
  input  logic [11:0] total,
  output logic        done,
  output logic [11:0] count
);

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} phase_t;

  phase_t      phase;
  logic [10:0] timer;
  logic [11:0] first;
  logic [11:0] total_held;

  // Hold the summed edge count for a cycle, so that its adder and the window's subtractor are not
  // one path at the slow corner. Both ends of a window read it alike, so the window keeps its length.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) total_held <= '0;
    else        total_held <= total;

  // Settle, then count edges over LENGTH cycles
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      timer <= '0;
      first <= '0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (!enable) begin
        phase <= IDLE;
      end else if (start) begin
        phase <= SETTLE;
        timer <= '0;
      end else begin
        case (phase)
          SETTLE:
            if (timer == {5'd0, settle} - 11'd1) begin
              phase <= COUNT;
              timer <= '0;
              first <= total_held;
            end else begin
              timer <= timer + 11'd1;
            end
          COUNT:
            if (timer == length - 11'd1) begin
              phase <= IDLE;
              done  <= 1'b1;
              count <= total_held - first;
            end else begin
              timer <= timer + 11'd1;
            end
          default: ;
        endcase
      end
    end

endmodule
