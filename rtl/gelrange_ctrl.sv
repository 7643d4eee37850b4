// gelrange_ctrl: conversion sequencer of the Gelrange SAR ADC.
//
// Runs the 32-cycle frame of "Gelrange: block interfaces and controller timing", section "A
// conversion frame": range choice at fall c0, tracking c0 fall to c3 fall, ten decisions from
// c5 to c24, code and READY at rise c25, preset of the converted CDAC c26 to c30, a refresh
// of the two idle CDACs every eighth frame and a flush of all three after reset and after a
// change of rps_en, sel1 or sel2.
//
// Reset: rst_n clears every register asynchronously (pre = 1 and prs_1..3 = 1, every other output
// 0). Its release passes a two-flop synchroniser, then one cycle loads the mode (the rise c31
// before frame 0). prs stays 1 through frame 0, the flush, until its rise c29: in reset the top
// plates are held at VCM, so that the flush takes no net charge from VCM (left floating, they
// leak towards 0.11 V in a long reset at ff_hot, and the flush then pulled VCM to 0.33 V).
//   K = 4: c0 of frame 0 (a flush) starts at the 4th rising CLK edge after RST_N rises, when
//   RST_N changes half-way between edges.
//
// Register style. Every output comes from flip-flops. The outputs that change on both edges of
// CLK (pre, cclk, con_k, ns_k) are each the XOR of one rising-edge and one falling-edge flop:
// only one of the two changes at any edge, so the output cannot glitch. A flop of the pair
// loads (wanted value after its edge) XOR (the other flop).
//
// Synchronisers: rst_n release (two flops), and rps_en, sel1, sel2, trim1, trim3 (two flops
// each, cleared by rst_n itself so that they hold the pins' values by the end of the reset
// synchroniser). Comparator inputs are sampled once, at the edge the timing table names. Each
// range-comparator output enters through one flip-flop (design review R20): rng, at rise c0.
// The choice, trk, ns, con, SL1 and SL2 all derive from those four flops, loaded at later edges,
// so a decision that comes late, even one that leaves a flop metastable for a while, can change
// which CDAC is chosen but can never make the outputs disagree.

module gelrange_ctrl #(
    // Preset offset in units, bit j of the mask for DAC bit j+1 (units 2^j per half):
    // C_node/3 of one array's top-plate node: 1062 to 1064 Cu with its bootstrap and topsw
    // (schematic, bench cdac, three corners) plus ~3 Cu of estimated top wire. 355 = 256 + 64 +
    // 32 + 2 + 1.
    parameter logic [8:0] PRESET_MASK = 9'd355
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rps_en,
    input  logic       sel1,
    input  logic       sel2,
    input  logic [4:0] trim1,
    input  logic [4:0] trim3,
    input  logic       cmp_p,
    input  logic       cmp_n,
    input  logic       r1p,
    input  logic       r1n,
    input  logic       r3p,
    input  logic       r3n,
    output logic [9:0] code,
    output logic       ready,
    output logic       sl1,
    output logic       sl2,
    output logic       pre,
    output logic       cclk,
    output logic       rclk,
    output logic       trk_1,
    output logic       con_1,
    output logic       prs_1,
    output logic       ns_1,
    output logic [9:1] up_1,
    output logic [9:1] dn_1,
    output logic [4:0] tt_1,
    output logic       trk_2,
    output logic       con_2,
    output logic       prs_2,
    output logic       ns_2,
    output logic [9:1] up_2,
    output logic [9:1] dn_2,
    output logic [4:0] tt_2,
    output logic       trk_3,
    output logic       con_3,
    output logic       prs_3,
    output logic       ns_3,
    output logic [9:1] up_3,
    output logic [9:1] dn_3,
    output logic [4:0] tt_3
);

  // ---------------------------------------------------------------- synchronisers
  logic [1:0] rst_sync;                          // rst_n release, two flops
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  wire rst_in = rst_sync[1];                     // internal reset, active low

  logic [12:0] pin_s1, pin_s2;                   // {rps_en, sel2, sel1, trim3, trim1}
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pin_s1 <= '0;
      pin_s2 <= '0;
    end else begin
      pin_s1 <= {rps_en, sel2, sel1, trim3, trim1};
      pin_s2 <= pin_s1;
    end
  wire [2:0] mode_s = pin_s2[12:10];             // synchronised {rps_en, sel2, sel1}

  assign tt_1 = pin_s2[4:0];                     // trim words: the synchroniser's second flop
  assign tt_3 = pin_s2[9:5];

  logic tt2_on;                                  // CDAC2 trim fixed at 16 units, 0 in reset
  always_ff @(posedge clk or negedge rst_in)
    if (!rst_in) tt2_on <= 1'b0;
    else         tt2_on <= 1'b1;
  assign tt_2 = {tt2_on, 4'b0000};

  // ---------------------------------------------------------------- frame counter
  // cyc = N during cycle cN. A rising-edge flop sees cyc = N-1 at rise cN; a falling-edge
  // flop sees cyc = N at fall cN.
  logic [4:0] cyc;
  logic       first;                             // frame 0 after reset not yet begun
  logic       flush;                             // this frame is a flush
  logic [2:0] mode;                              // this frame's {rps_en, sel2, sel1}
  logic [2:0] fcnt;                              // frames since the last flush, modulo 8

  wire rise_c0  = (cyc == 5'd31);
  wire fall_c31 = (cyc == 5'd31);                // (at a falling edge)
  wire rise_c4  = (cyc == 5'd3);
  wire rise_c25 = (cyc == 5'd24);
  wire rise_c26 = (cyc == 5'd25);
  wire rise_c27 = (cyc == 5'd26);
  wire rise_c29 = (cyc == 5'd28);
  wire rise_c30 = (cyc == 5'd29);
  wire rise_c31 = (cyc == 5'd30);
  wire rise_cclk = ~cyc[0] & (cyc >= 5'd4) & (cyc <= 5'd22);  // rise c(5+2i), i = 0..9
  wire rise_bit  =  cyc[0] & (cyc >= 5'd5) & (cyc <= 5'd23);  // rise c(6+2i), i = 0..9
  wire fall_c0  = (cyc == 5'd0);
  wire fall_c3  = (cyc == 5'd3);
  wire fall_c4  = (cyc == 5'd4);
  wire fall_c25 = (cyc == 5'd25);
  wire fall_cclk = ~cyc[0] & (cyc >= 5'd6) & (cyc <= 5'd24);  // fall c(6+2i), i = 0..9

  wire mode_change = (mode_s != mode);
  wire next_flush  = first | mode_change;

  always_ff @(posedge clk or negedge rst_in)
    if (!rst_in) begin
      cyc   <= 5'd30;                            // the first edge after release is rise c31
      first <= 1'b1;
      flush <= 1'b1;
      mode  <= 3'b000;
      fcnt  <= 3'd0;
    end else begin
      cyc <= cyc + 5'd1;
      if (rise_c31) begin                        // the next frame's kind and mode
        first <= 1'b0;
        flush <= next_flush;
        mode  <= mode_s;
        fcnt  <= next_flush ? 3'd0 : fcnt + 3'd1;
      end
    end

  wire       rps  = mode[2];
  wire [1:0] sels = mode[1:0];                   // {sel2, sel1}
  wire refresh = ~flush & (fcnt == 3'd0);        // 8th, 16th, ... frame after a flush

  // ---------------------------------------------------------------- the range decision
  // rclk: 1 from fall c31 to fall c0 in an RPS conversion frame (mode and flush hold the coming
  // frame's from rise c31). The range comparators have the half cycle to decide; their four
  // outputs are registered once, at rise c0, and nowhere else.
  always_ff @(negedge clk or negedge rst_in)
    if (!rst_in) rclk <= 1'b0;
    else         rclk <= fall_c31 & rps & ~flush;

  logic [3:0] rng;                               // {r1p, r1n, r3p, r3n} at rise c0
  always_ff @(posedge clk or negedge rst_in)
    if (!rst_in)      rng <= 4'b0000;
    else if (rise_c0) rng <= {r1p, r1n, r3p, r3n};

  // ---------------------------------------------------------------- choice at fall c0
  // from the registered decision, half a cycle after it was taken
  wire range1 = rng[3] & ~rng[2];
  wire range3 = rng[1] & ~rng[0];
  logic [3:1] choice_d;
  always_comb begin
    if (flush)    choice_d = 3'b000;             // flush: no CDAC converts
    else if (rps) choice_d = {range3 & ~range1, ~(range1 ^ range3), range1 & ~range3};
    else case (sels)
      2'b01:   choice_d = 3'b001;
      2'b10:   choice_d = 3'b100;
      default: choice_d = 3'b010;
    endcase
  end

  logic [3:1] choice;                            // one-hot, CDAC k converts this frame
  logic [3:1] trk;
  always_ff @(negedge clk or negedge rst_in)
    if (!rst_in) begin
      choice <= 3'b000;
      trk    <= 3'b000;
    end else begin
      if (fall_c0) begin
        choice <= choice_d;
        trk    <= choice_d;
      end else if (fall_c3) begin
        trk    <= 3'b000;                        // the sampling instant
      end
    end
  assign {trk_3, trk_2, trk_1} = trk;

  // ---------------------------------------------------------------- outputs on both edges
  // pre: 0 from rise c4 to fall c25 in a converting frame.
  // cclk: 1 from rise c(5+2i) to fall c(6+2i).
  // con_k: 1 from fall c4 to rise c25 for the converting CDAC.
  // ns_k: 1 from fall c0 to rise c4 for the converting CDAC.
  logic       pre_r, pre_f, cclk_r, cclk_f;
  logic [3:1] con_r, con_f, ns_r, ns_f;

  wire       conv = ~flush;
  wire       pre_v  = pre_r ^ pre_f;
  wire       cclk_v = cclk_r ^ cclk_f;
  wire [3:1] con_v  = con_r ^ con_f;
  wire [3:1] ns_v   = ns_r ^ ns_f;

  always_ff @(posedge clk or negedge rst_in)
    if (!rst_in) begin
      pre_r  <= 1'b1;
      cclk_r <= 1'b0;
      con_r  <= 3'b000;
      ns_r   <= 3'b000;
    end else begin
      pre_r  <= ((rise_c4 & conv) ? 1'b0 : pre_v) ^ pre_f;
      cclk_r <= ((rise_cclk & conv) ? 1'b1 : cclk_v) ^ cclk_f;
      con_r  <= (rise_c25 ? 3'b000 : con_v) ^ con_f;
      ns_r   <= (rise_c4 ? 3'b000 : ns_v) ^ ns_f;
    end

  always_ff @(negedge clk or negedge rst_in)
    if (!rst_in) begin
      pre_f  <= 1'b0;
      cclk_f <= 1'b0;
      con_f  <= 3'b000;
      ns_f   <= 3'b000;
    end else begin
      pre_f  <= (fall_c25 ? 1'b1 : pre_v) ^ pre_r;
      cclk_f <= (fall_cclk ? 1'b0 : cclk_v) ^ cclk_r;
      con_f  <= (fall_c4 ? choice : con_v) ^ con_r;
      ns_f   <= (fall_c0 ? choice_d : ns_v) ^ ns_r;
    end

  assign pre  = pre_v;
  assign cclk = cclk_v;
  assign {con_3, con_2, con_1} = con_v;
  assign {ns_3, ns_2, ns_1}    = ns_v;

  // ---------------------------------------------------------------- rising-edge outputs
  wire bit_now = cmp_p & ~cmp_n;                 // an undecided comparator reads 0

  logic [9:0] bits;                              // bits[9-i] = b_i

  always_ff @(posedge clk or negedge rst_in)
    if (!rst_in) begin
      bits  <= 10'd0;
      code  <= 10'd0;
      ready <= 1'b0;
      sl1   <= 1'b0;
      sl2   <= 1'b0;
    end else begin
      ready <= rise_c25 & conv;                  // 1 for cycle c25
      for (int j = 0; j <= 9; j++)               // b_i at rise c(6+2i), into bits[9-i]
        if (rise_bit && cyc == 5'(23 - 2 * j)) bits[j] <= bit_now;
      if (rise_c25 & conv) begin
        code <= bits;
        sl1  <= choice[1];
        sl2  <= choice[3];
      end
    end

  // Per CDAC: bottom plates (up/dn) and the top-plate short (prs).
  // Preset patterns of the frame's mode: RPS: CDAC1 dn = mask, CDAC3 up = mask; else none.
  wire [9:1] mask_rps = rps ? PRESET_MASK : 9'd0;
  logic [9:1] up_w [1:3];
  logic [9:1] dn_w [1:3];
  logic [3:1] prs_w;

  for (genvar k = 1; k <= 3; k++) begin : g_cdac
    wire [9:1] preset_up = (k == 3) ? mask_rps : 9'd0;
    wire [9:1] preset_dn = (k == 1) ? mask_rps : 9'd0;
    wire       idle_refresh = refresh & ~choice[k];
    logic [9:1] up_q, dn_q;
    logic       prs_q;
    always_ff @(posedge clk or negedge rst_in)
      if (!rst_in) begin
        up_q  <= 9'd0;
        dn_q  <= 9'd0;
        prs_q <= 1'b1;                           // top plates on VCM in reset
      end else begin
        if (rise_bit & choice[k]) begin
          for (int j = 1; j <= 9; j++)           // bit j moves at rise c(24-2j)
            if (cyc == 5'(23 - 2 * j)) begin
              dn_q[j] <= bit_now;
              up_q[j] <= ~bit_now;
            end
        end else if ((rise_c26 & idle_refresh) | (rise_c27 & (choice[k] | flush))) begin
          up_q <= preset_up;
          dn_q <= preset_dn;
        end else if (rise_c30) begin
          up_q <= 9'd0;                          // start pattern
          dn_q <= 9'd0;
        end
        if ((rise_c26 & (choice[k] | flush)) | (rise_c27 & idle_refresh)) prs_q <= 1'b1;
        else if (rise_c29) prs_q <= 1'b0;
      end
    assign up_w[k]  = up_q;
    assign dn_w[k]  = dn_q;
    assign prs_w[k] = prs_q;
  end

  assign {prs_3, prs_2, prs_1} = prs_w;
  assign up_1 = up_w[1];
  assign up_2 = up_w[2];
  assign up_3 = up_w[3];
  assign dn_1 = dn_w[1];
  assign dn_2 = dn_w[2];
  assign dn_3 = dn_w[3];

endmodule
