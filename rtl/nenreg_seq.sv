// Start-up and decimation sequencer of the nenreg regulator.
// PD is taken in asynchronously and released through a two-stage synchroniser on CLK.
// After release the phases restart with phi1 only, the dirty comparators give one warm-start
// decision before the first amplify phase, and each rail below its setpoint runs its charger
// until the first cycle that reports it above. Each clean rail stays shorted to its dirty rail
// until its dirty comparator reports below after having reported above. The clean comparators'
// clock enable repeats every DEC + 1 cycles and is launched on the falling edge of CLK, so that
// it settles while the clock gate's latch is open.
`timescale 1ns / 1ps

module nenreg_seq (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] dec,
    input  logic [2:0] above,   // dirty comparators: 0 VREFP, 1 VREFM, 2 VCM
    input  logic [2:0] below,
    output logic       run,     // phi1 and comparator clocks
    output logic       amp,     // phi2
    output logic       enc,     // clean comparator clock enable
    output logic [2:0] charge,  // charger enables, same order as above
    output logic [1:0] short_rails  // clean-to-dirty shorts: 0 VREFP, 1 VREFM
);

  typedef enum logic [1:0] {
    OFF,
    WARM,
    ACTIVE
  } state_t;

  logic pd_meta, pd_sync;
  state_t state;
  logic [3:0] count;
  logic [1:0] seen_above;
  logic enc_next;

  // power-down synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      pd_sync <= pd_meta;
    end
  end

  // start-up sequence
  always_ff @(posedge clk or posedge pd_sync) begin
    if (pd_sync) begin
      state       <= OFF;
      run         <= 1'b0;
      amp         <= 1'b0;
      charge      <= 3'b000;
      short_rails <= 2'b11;
      seen_above  <= 2'b00;
    end else begin
      case (state)
        OFF: begin
          // the dirty comparators decide as soon as their clock is released
          run   <= 1'b1;
          state <= WARM;
        end
        WARM: begin
          // warm start: a rail already above its setpoint skips its charger
          amp    <= 1'b1;
          charge <= below & ~above;
          seen_above <= above[1:0];
          state  <= ACTIVE;
        end
        default: begin
          charge <= charge & ~above;
          for (int i = 0; i < 2; i++) begin
            if (above[i]) seen_above[i] <= 1'b1;
            if (below[i] && seen_above[i]) short_rails[i] <= 1'b0;
          end
        end
      endcase
    end
  end

  // decimation counter
  always_ff @(posedge clk or posedge pd_sync) begin
    if (pd_sync) begin
      count    <= 4'd0;
      enc_next <= 1'b0;
    end else if (state == ACTIVE) begin
      count    <= (count >= dec) ? 4'd0 : count + 4'd1;
      enc_next <= (count >= dec);
    end
  end

  always_ff @(negedge clk or posedge pd_sync) begin
    if (pd_sync) enc <= 1'b0;
    else enc <= enc_next;
  end

endmodule
