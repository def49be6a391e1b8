// Divrise controller

module controller #(
  parameter logic [7:0] START_CODE = 8'd10,
  parameter logic [7:0] LAST_CODE = 8'd246,
  parameter int unsigned HOLD_CYCLES = 64,
  parameter int unsigned SETTLE_CYCLES = 8,
  parameter int unsigned PRESET_CYCLES = 2,
  parameter int unsigned FAST_CYCLES = 16
) (
  input  logic       clk,
  input  logic       pd,
  input  logic [6:0] nch,
  input  logic       seg_req,
  output logic [7:0] select,
  output logic       drv_en,
  output logic       seg_en,
  output logic       seg_hold,
  output logic       done,
  output logic       parity,
  output logic       ramp_run,
  output logic       ramp_slow
);

  typedef enum logic [1:0] {WAKE, RAMP, HOLD, OFF} state_t;

  state_t      state;
  logic [7:0]  code;
  logic [1:0]  release_sync;
  logic [1:0]  request_sync;
  logic [1:0]  wake_count;
  logic [6:0]  steps;
  logic [6:0]  cycles;
  logic [6:0]  hold_count;
  logic [6:0]  settle_count;
  logic [4:0]  ramp_count;

  // Every register but the array's select moves on the falling edge, half a period away from the DPWM's one-shot.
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
      ramp_count   <= 5'd0;
      code         <= START_CODE;
      drv_en       <= 1'b0;
      seg_en       <= 1'b0;
      seg_hold     <= 1'b1;
      done         <= 1'b0;
      parity       <= 1'b0;
      ramp_run     <= 1'b0;
      ramp_slow    <= 1'b0;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      request_sync <= {request_sync[0], seg_req};

      // sequence the ramp reference: the full-scale replica runs on alternate cycles, the preset lets go after
      // PRESET_CYCLES and the pump drops to its low gain after FAST_CYCLES
      if (release_sync[1]) begin
        parity <= ~parity;
        if (ramp_count != 5'd31)
          ramp_count <= ramp_count + 5'd1;
        if (ramp_count + 5'd1 >= PRESET_CYCLES[4:0])
          ramp_run <= 1'b1;
        if (ramp_count + 5'd1 >= FAST_CYCLES[4:0])
          ramp_slow <= 1'b1;
      end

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

  // The array can take a new code only while the one-shot holds it in reset, so its select lines follow the code
  // at the rising edge. The one-shot grounds the ramp and every bottom plate for about 5 ns after that edge, so
  // the moment at which the lines settle inside it does not reach the pulse.
  always_ff @(posedge clk or posedge pd) begin
    if (pd)
      select <= START_CODE;
    else
      select <= code;
  end

endmodule
