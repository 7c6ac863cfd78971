// Start-up and decimation sequencer of the nenreg regulator.
// PD is taken in asynchronously and released through a two-stage synchroniser on CLK, after
// which the phases restart with phi1 alone and phi2 follows a cycle later. A rail's charger
// starts only once its dirty comparator has reported below for BELOWS_TO_CHARGE cycles in a row,
// so a warm reservoir never sees a charger packet, and stops for good at the first above. Each
// clean rail stays shorted to its dirty rail until a below follows an above; while VREFP is
// shorted, a small pull-down packet answers each above, so the release also completes with no
// draw from the MDAC. The clean comparators' clock enable repeats every DEC + 1 cycles and is
// launched on the falling edge of CLK, so that it settles while the clock gate's latch is open.
`timescale 1ns / 1ps

module nenreg_seq #(
    parameter int BELOWS_TO_CHARGE = 8
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [3:0] dec,
    input  logic [2:0] above,   // dirty comparators: 0 VREFP, 1 VREFM, 2 VCM
    input  logic [2:0] below,
    output logic       run,     // phi1 and comparator clocks
    output logic       amp,     // phi2
    output logic       enc,     // clean comparator clock enable
    output logic [2:0] charge,  // charger enables, same order as above
    output logic [1:0] short_rails,  // clean-to-dirty shorts: 0 VREFP, 1 VREFM
    output logic       pull     // VREFP start-up pull-down enable
);

  typedef enum logic [1:0] {
    OFF,
    WARM,
    ACTIVE
  } state_t;

  logic pd_meta, pd_sync;
  state_t state;
  logic [3:0] count;
  logic enc_next;
  logic [2:0] charger_done;
  logic [1:0] seen_above;
  logic [3:0] belows[3];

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

  // phases restart with phi1, then phi2
  always_ff @(posedge clk or posedge pd_sync) begin
    if (pd_sync) begin
      state <= OFF;
      run   <= 1'b0;
      amp   <= 1'b0;
    end else begin
      case (state)
        OFF: begin
          run   <= 1'b1;
          state <= WARM;
        end
        WARM: begin
          amp   <= 1'b1;
          state <= ACTIVE;
        end
        default: ;
      endcase
    end
  end

  // chargers: only decisions taken with phi2 running count
  always_ff @(posedge clk or posedge pd_sync) begin
    if (pd_sync) begin
      charge       <= 3'b000;
      charger_done <= 3'b000;
      for (int i = 0; i < 3; i++) belows[i] <= 4'd0;
    end else if (state == ACTIVE) begin
      for (int i = 0; i < 3; i++) begin
        if (above[i]) begin
          belows[i]       <= 4'd0;
          charge[i]       <= 1'b0;
          charger_done[i] <= 1'b1;
        end else if (below[i]) begin
          if (belows[i] < 4'(BELOWS_TO_CHARGE)) belows[i] <= belows[i] + 4'd1;
          if (!charger_done[i] && belows[i] >= 4'(BELOWS_TO_CHARGE - 1)) charge[i] <= 1'b1;
        end
      end
    end
  end

  // start-up shorts and the VREFP pull-down
  always_ff @(posedge clk or posedge pd_sync) begin
    if (pd_sync) begin
      short_rails <= 2'b11;
      seen_above  <= 2'b00;
      pull        <= 1'b0;
    end else if (state == ACTIVE) begin
      for (int i = 0; i < 2; i++) begin
        if (above[i]) seen_above[i] <= 1'b1;
        if (below[i] && seen_above[i]) short_rails[i] <= 1'b0;
      end
      pull <= short_rails[0] && !(below[0] && seen_above[0]) && (seen_above[0] || above[0]);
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
