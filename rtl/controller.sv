// Divrise controller

module controller #(
  parameter logic [7:0] START_CODE = 8'd10,
  parameter logic [7:0] LAST_CODE = 8'd246,
  parameter int unsigned HOLD_CYCLES = 64,
  parameter int unsigned SETTLE_CYCLES = 8
) (
  input  logic       clk,
  input  logic       pd,
  input  logic [6:0] nch,
  input  logic       seg_req,
  output logic [7:0] code,
  output logic       drv_en,
  output logic       seg_en,
  output logic       seg_hold,
  output logic       done
);

  typedef enum logic [1:0] {WAKE, RAMP, HOLD, OFF} state_t;

  state_t      state;
  logic [1:0]  release_sync;
  logic [1:0]  request_sync;
  logic [1:0]  wake_count;
  logic [6:0]  steps;
  logic [6:0]  cycles;
  logic [6:0]  hold_count;
  logic [6:0]  settle_count;

  // Every register moves on the falling edge, so the code is stable for half a period before the rising edge that starts a pulse.
  always_ff @(negedge clk or posedge pd) begin
    if (pd) begin
      release_sync <= 2'b00;
      request_sync <= 2'b00;
      state        <= WAKE;
      wake_count   <= 2'd0;
      steps        <= 7'd1;
      cycles       <= 7'd0;
      hold_count   <= 7'd0;
      settle_count <= 7'd0;
      code         <= START_CODE;
      drv_en       <= 1'b0;
      seg_en       <= 1'b0;
      seg_hold     <= 1'b1;
      done         <= 1'b0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      request_sync <= {request_sync[0], seg_req};

      // keep the segment latch held while the averager settles from its preset
      if ((state == RAMP || state == HOLD) && seg_hold) begin
        if (settle_count + 7'd1 >= SETTLE_CYCLES[6:0])
          seg_hold <= 1'b0;
        else
          settle_count <= settle_count + 7'd1;
      end

      case (state)
        // wait four cycles after the synchroniser, then capture N_ch and start
        WAKE: if (release_sync[1]) begin
          if (wake_count == 2'd3) begin
            state    <= RAMP;
            steps    <= (nch == 7'd0) ? 7'd1 : nch;
            drv_en   <= 1'b1;
          end else begin
            wake_count <= wake_count + 2'd1;
          end
        end

        // count N_ch pulses per code, then step the code by one
        RAMP: begin
          seg_en <= seg_en | request_sync[1];
          if (cycles + 7'd1 == steps) begin
            cycles <= 7'd0;
            code   <= code + 8'd1;
            if (code + 8'd1 == LAST_CODE) begin
              state <= HOLD;
              done  <= 1'b1;
            end
          end else begin
            cycles <= cycles + 7'd1;
          end
        end

        // hold the last code while the inductor current decays
        HOLD: begin
          seg_en <= seg_en | request_sync[1];
          if (hold_count + 7'd1 == HOLD_CYCLES[6:0]) begin
            state    <= OFF;
            drv_en   <= 1'b0;
            seg_en   <= 1'b0;
            seg_hold <= 1'b1;
          end else begin
            hold_count <= hold_count + 7'd1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
