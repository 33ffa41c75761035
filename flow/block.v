// ============================================================================
// block.v    first routed block of fulcrum_rh, paths A and B
// ============================================================================

module block (CLK, MC, RN, REF, FB, VDD, VSS);

    input  CLK;
    input  MC;
    input  RN;
    output REF;
    output FB;
    inout  VDD;
    inout  VSS;

    wire   clk_n;
    wire   clk_buf;
    wire   y3;
    wire   q3;
    wire   y23;
    wire   q23;

    // clock buffer, as the clock-edge bench models it
    INV_X1  buf1   (.A(CLK),                     .Y(clk_n),   .VDD(VDD), .VSS(VSS));
    INV_X1  buf2   (.A(clk_n),                   .Y(clk_buf), .VDD(VDD), .VSS(VSS));

    // path A, divide by 12
    DIV3_WN div3   (.CLK(clk_buf),               .Y(y3),      .VDD(VDD), .VSS(VSS));
    TFF_R   tff_a1 (.CLK(y3),      .RN(RN),      .Q(q3),      .VDD(VDD), .VSS(VSS));
    TFF_R   tff_a2 (.CLK(q3),      .RN(RN),      .Q(REF),     .VDD(VDD), .VSS(VSS));

    // path B, divide by 8 with MC high and by 12 with MC low
    DIV23   div23  (.CLK(clk_buf), .MC(MC),      .Y(y23),     .VDD(VDD), .VSS(VSS));
    TFF_R   tff_b1 (.CLK(y23),     .RN(RN),      .Q(q23),     .VDD(VDD), .VSS(VSS));
    TFF_R   tff_b2 (.CLK(q23),     .RN(RN),      .Q(FB),      .VDD(VDD), .VSS(VSS));

endmodule
