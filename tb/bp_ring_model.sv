// Ring model for bp_trim benches: tap 5 (ring_clk) of the five-cell line in ring mode.
// f_mhz[code] is the ring frequency at each code (a table set by the bench). The ring runs
// only while ring = 1 and en = 1: the first edge enters the line D0_NS after both are high
// and reaches tap 5 half a period later (first rising edge), then tap 5 toggles every half
// period. When ring or en falls, the edge in flight still arrives; if tap 5 was low (a rising
// edge in flight) the mux, now on TRIG = 0, sends a falling edge that arrives half a period
// after the stop (a runt when the stop was not retimed). broken = 1: no edge at all.
// Edges are placed on absolute times (1 fs resolution), so a window's count depends only on
// the frequency.

`timescale 1ns/1fs

module bp_ring_model #(
  parameter real D0_NS = 1.5          // mux and start latency after ring and en are high
) (
  input  logic       ring,
  input  logic       en,
  input  logic [7:0] code,
  output logic       ring_clk
);
  real f_mhz [0:255];
  bit  broken = 1'b0;

  real hp, t0, tn, t_off;
  bit  off = 1'b0, running = 1'b0;
  int  k;

  initial ring_clk = 1'b0;

  always @(negedge ring or negedge en)
    if (running && !off) begin
      off   = 1'b1;
      t_off = $realtime;
    end

  always begin
    wait (ring === 1'b1 && en === 1'b1);
    if (broken) begin
      wait (ring !== 1'b1 || en !== 1'b1);
    end else begin
      hp      = 500.0 / f_mhz[code];          // half period in ns
      off     = 1'b0;
      running = 1'b1;
      t0      = $realtime + D0_NS;
      k       = 1;
      forever begin
        tn = t0 + k * hp;
        #(tn - $realtime);
        if (off) begin
          if (k % 2 == 1) begin                 // rising edge in flight, then the injected fall
            ring_clk = 1'b1;
            #(t_off + hp - $realtime);
          end
          ring_clk = 1'b0;
          break;
        end
        ring_clk = (k % 2 == 1);
        k++;
      end
      running = 1'b0;
      off     = 1'b0;
    end
  end
endmodule
