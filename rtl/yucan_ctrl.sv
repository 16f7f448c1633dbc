// Band, code and tail-enable sequencer for the YUCAN core.
module yucan_ctrl #(
  parameter int WAIT_CYCLES = 8  // tail-off cycles on each side of a band flip
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       band_request,
  input  logic [1:0] code_request,
  input  logic       qen_request,
  output logic       band,
  output logic [1:0] code,
  output logic       qen
);

  localparam int COUNT_WIDTH = (WAIT_CYCLES > 1) ? $clog2(WAIT_CYCLES) : 1;
  localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(WAIT_CYCLES - 1);

  typedef enum logic [1:0] {
    STEADY = 2'd0,  // outputs follow the requests
    QUENCH = 2'd1,  // tail off, old band
    SETTLE = 2'd2   // tail off, new band
  } state_t;

  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;

  // SEQUENCER
  // A band request that arrives while a change is under way waits for the end of it, and a new
  // change then starts without the tail coming on in between.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STEADY;
      count <= '0;
      band  <= 1'b0;
      code  <= 2'b00;
      qen   <= 1'b0;
    end else begin
      case (state)
        STEADY: begin
          if (band_request != band) begin
            state <= QUENCH;
            count <= LAST_COUNT;
            code  <= 2'b00;
            qen   <= 1'b0;
          end else begin
            code <= code_request;
            qen  <= qen_request;
          end
        end

        QUENCH: begin
          if (count == '0) begin
            state <= SETTLE;
            count <= LAST_COUNT;
            band  <= ~band;
          end else begin
            count <= count - 1'b1;
          end
        end

        SETTLE: begin
          if (count != '0) begin
            count <= count - 1'b1;
          end else if (band_request != band) begin
            state <= QUENCH;
            count <= LAST_COUNT;
          end else begin
            state <= STEADY;
            code  <= code_request;
            qen   <= qen_request;
          end
        end

        default: begin
          state <= STEADY;
          count <= '0;
          code  <= 2'b00;
          qen   <= 1'b0;
        end
      endcase
    end
  end

endmodule
