module slot_sequencer (bias_ok,
    clk,
    drive,
    eq,
    ready,
    rst_n,
    slot_1us,
    on,
    sel);
 input bias_ok;
 input clk;
 output drive;
 output eq;
 output ready;
 input rst_n;
 input slot_1us;
 output [3:0] on;
 output [3:0] sel;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire clknet_0_clk;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire _051_;
 wire _052_;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire _057_;
 wire _058_;
 wire _059_;
 wire _060_;
 wire _061_;
 wire _062_;
 wire _063_;
 wire _064_;
 wire _065_;
 wire _066_;
 wire _067_;
 wire _068_;
 wire _069_;
 wire _070_;
 wire _071_;
 wire _072_;
 wire _073_;
 wire _074_;
 wire _075_;
 wire _076_;
 wire net1;
 wire clear_n;
 wire \cycle[0] ;
 wire \cycle[1] ;
 wire \cycle[2] ;
 wire net4;
 wire drive1_fall;
 wire drive1_rise;
 wire net5;
 wire \hold_count[0] ;
 wire \hold_count[1] ;
 wire \hold_count[2] ;
 wire \hold_count[3] ;
 wire \hold_count[4] ;
 wire \hold_count[5] ;
 wire \hold_count[6] ;
 wire hold_done;
 wire \mode_sync[0] ;
 wire \mode_sync[1] ;
 wire net6;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire \release_sync[0] ;
 wire \release_sync[1] ;
 wire net2;
 wire net11;
 wire net12;
 wire net13;
 wire net14;
 wire short_slots;
 wire \slot[1] ;
 wire \slot[2] ;
 wire \slot[3] ;
 wire net3;
 wire \slot_fall[1] ;
 wire \slot_fall[2] ;
 wire \slot_fall[3] ;
 wire net;
 wire net29;
 wire net25;
 wire net23;
 wire net24;
 wire net30;
 wire net26;
 wire net27;
 wire net28;
 wire net31;
 wire clknet_3_0__leaf_clk;
 wire clknet_3_1__leaf_clk;
 wire clknet_3_2__leaf_clk;
 wire clknet_3_3__leaf_clk;
 wire clknet_3_4__leaf_clk;
 wire clknet_3_5__leaf_clk;
 wire clknet_3_6__leaf_clk;
 wire clknet_3_7__leaf_clk;
 wire net32;
 wire net33;

 sg13g2_inv_1 _078_ (.Y(_064_),
    .A(_007_));
 sg13g2_inv_1 _079_ (.Y(_065_),
    .A(net10));
 sg13g2_nand2_1 _080_ (.Y(_066_),
    .A(_065_),
    .B(hold_done));
 sg13g2_nand2_1 _081_ (.Y(_010_),
    .A(_064_),
    .B(_066_));
 sg13g2_inv_1 _082_ (.Y(_067_),
    .A(_004_));
 sg13g2_nand2_1 _083_ (.Y(_009_),
    .A(_067_),
    .B(_066_));
 sg13g2_and2_1 _084_ (.A(\slot[2] ),
    .B(_066_),
    .X(_002_));
 sg13g2_and2_1 _085_ (.A(\slot[1] ),
    .B(_066_),
    .X(_001_));
 sg13g2_and2_1 _086_ (.A(\slot[2] ),
    .B(\slot_fall[2] ),
    .X(net13));
 sg13g2_and2_1 _087_ (.A(\slot[1] ),
    .B(\slot_fall[1] ),
    .X(net12));
 sg13g2_nor2_1 _088_ (.A(_007_),
    .B(_006_),
    .Y(net11));
 sg13g2_and2_1 _089_ (.A(\slot[3] ),
    .B(\slot_fall[3] ),
    .X(net14));
 sg13g2_nor2_1 _090_ (.A(_005_),
    .B(_004_),
    .Y(net5));
 sg13g2_and2_1 _091_ (.A(drive1_rise),
    .B(drive1_fall),
    .X(_068_));
 sg13g2_or4_1 _092_ (.A(net13),
    .B(net12),
    .C(net14),
    .D(_068_),
    .X(net4));
 sg13g2_and2_1 _093_ (.A(drive1_rise),
    .B(_066_),
    .X(_000_));
 sg13g2_and2_1 _094_ (.A(\slot[3] ),
    .B(_066_),
    .X(_003_));
 sg13g2_and2_1 _095_ (.A(net2),
    .B(net1),
    .X(clear_n));
 sg13g2_nand2_1 _096_ (.Y(_069_),
    .A(\cycle[0] ),
    .B(\cycle[1] ));
 sg13g2_o21ai_1 _097_ (.B1(net10),
    .Y(_070_),
    .A1(\cycle[2] ),
    .A2(short_slots));
 sg13g2_nor2_2 _098_ (.A(_069_),
    .B(_070_),
    .Y(_071_));
 sg13g2_mux2_1 _099_ (.A0(\slot[3] ),
    .A1(\slot[2] ),
    .S(_071_),
    .X(_011_));
 sg13g2_a21oi_1 _100_ (.A1(_067_),
    .A2(_065_),
    .Y(_012_),
    .B1(_071_));
 sg13g2_and2_1 _101_ (.A(\cycle[0] ),
    .B(\cycle[1] ),
    .X(_072_));
 sg13g2_or2_1 _102_ (.X(_073_),
    .B(short_slots),
    .A(\cycle[2] ));
 sg13g2_and2_1 _103_ (.A(\slot[3] ),
    .B(net10),
    .X(_074_));
 sg13g2_nand3_1 _104_ (.B(_073_),
    .C(_074_),
    .A(_072_),
    .Y(_075_));
 sg13g2_o21ai_1 _105_ (.B1(drive1_rise),
    .Y(_076_),
    .A1(_069_),
    .A2(_070_));
 sg13g2_nand3_1 _106_ (.B(_075_),
    .C(_076_),
    .A(_066_),
    .Y(_013_));
 sg13g2_inv_1 _107_ (.Y(_034_),
    .A(\hold_count[5] ));
 sg13g2_nand3b_1 _108_ (.B(\hold_count[0] ),
    .C(\hold_count[1] ),
    .Y(_035_),
    .A_N(hold_done));
 sg13g2_nand3_1 _109_ (.B(\hold_count[3] ),
    .C(\hold_count[4] ),
    .A(\hold_count[2] ),
    .Y(_036_));
 sg13g2_nor2_1 _110_ (.A(_035_),
    .B(_036_),
    .Y(_037_));
 sg13g2_xnor2_1 _111_ (.Y(_014_),
    .A(_034_),
    .B(_037_));
 sg13g2_inv_1 _112_ (.Y(_038_),
    .A(\hold_count[2] ));
 sg13g2_inv_1 _113_ (.Y(_039_),
    .A(\hold_count[3] ));
 sg13g2_nor3_2 _114_ (.A(_038_),
    .B(_039_),
    .C(_035_),
    .Y(_040_));
 sg13g2_xor2_1 _115_ (.B(_040_),
    .A(\hold_count[4] ),
    .X(_015_));
 sg13g2_nor2_1 _116_ (.A(_038_),
    .B(_035_),
    .Y(_041_));
 sg13g2_xnor2_1 _117_ (.Y(_016_),
    .A(_039_),
    .B(_041_));
 sg13g2_xnor2_1 _118_ (.Y(_017_),
    .A(\hold_count[2] ),
    .B(_035_));
 sg13g2_nand2b_1 _119_ (.Y(_042_),
    .B(\hold_count[0] ),
    .A_N(hold_done));
 sg13g2_xnor2_1 _120_ (.Y(_018_),
    .A(\hold_count[1] ),
    .B(_042_));
 sg13g2_xnor2_1 _121_ (.Y(_019_),
    .A(hold_done),
    .B(\hold_count[0] ));
 sg13g2_nand2b_1 _122_ (.Y(_043_),
    .B(net10),
    .A_N(_004_));
 sg13g2_mux2_1 _123_ (.A0(\slot[2] ),
    .A1(net8),
    .S(_043_),
    .X(_044_));
 sg13g2_nor2b_1 _124_ (.A(_071_),
    .B_N(_044_),
    .Y(_020_));
 sg13g2_mux2_1 _125_ (.A0(\slot[1] ),
    .A1(net7),
    .S(_043_),
    .X(_045_));
 sg13g2_nor2b_1 _126_ (.A(_071_),
    .B_N(_045_),
    .Y(_021_));
 sg13g2_inv_1 _127__27 (.Y(net26),
    .A(clknet_3_7__leaf_clk));
 sg13g2_inv_1 _127__28 (.Y(net27),
    .A(clknet_3_7__leaf_clk));
 sg13g2_inv_1 _127__29 (.Y(net28),
    .A(clknet_3_7__leaf_clk));
 sg13g2_inv_1 _127__30 (.Y(net29),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _127__31 (.Y(net30),
    .A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 _127__32 (.Y(net31),
    .A(clknet_3_7__leaf_clk));
 sg13g2_nand2b_1 _128_ (.Y(_046_),
    .B(_064_),
    .A_N(_043_));
 sg13g2_nand2_1 _129_ (.Y(_047_),
    .A(net6),
    .B(_043_));
 sg13g2_a21oi_1 _130_ (.A1(_046_),
    .A2(_047_),
    .Y(_022_),
    .B1(_071_));
 sg13g2_nor2_1 _131_ (.A(net10),
    .B(hold_done),
    .Y(_048_));
 sg13g2_xor2_1 _132_ (.B(\cycle[1] ),
    .A(\cycle[0] ),
    .X(_049_));
 sg13g2_a22oi_1 _133_ (.Y(_050_),
    .B1(_049_),
    .B2(net10),
    .A2(_048_),
    .A1(\cycle[1] ));
 sg13g2_inv_1 _134_ (.Y(_023_),
    .A(_050_));
 sg13g2_nand2_1 _135_ (.Y(_051_),
    .A(\cycle[0] ),
    .B(_048_));
 sg13g2_o21ai_1 _136_ (.B1(_051_),
    .Y(_024_),
    .A1(_065_),
    .A2(\cycle[0] ));
 sg13g2_mux2_1 _137_ (.A0(\slot[2] ),
    .A1(\slot[1] ),
    .S(_071_),
    .X(_025_));
 sg13g2_mux2_1 _138_ (.A0(\slot[1] ),
    .A1(_064_),
    .S(_071_),
    .X(_026_));
 sg13g2_o21ai_1 _139_ (.B1(_064_),
    .Y(_052_),
    .A1(_069_),
    .A2(_070_));
 sg13g2_and2_1 _140_ (.A(_075_),
    .B(_052_),
    .X(_027_));
 sg13g2_nor3_2 _141_ (.A(_034_),
    .B(_035_),
    .C(_036_),
    .Y(_053_));
 sg13g2_xor2_1 _142_ (.B(_053_),
    .A(\hold_count[6] ),
    .X(_028_));
 sg13g2_nand2_1 _143_ (.Y(_054_),
    .A(\hold_count[0] ),
    .B(\hold_count[6] ));
 sg13g2_nor4_1 _144_ (.A(\hold_count[1] ),
    .B(\hold_count[5] ),
    .C(_036_),
    .D(_054_),
    .Y(_055_));
 sg13g2_or2_2 _145_ (.X(_029_),
    .B(_055_),
    .A(hold_done));
 sg13g2_mux2_1 _146_ (.A0(\slot[3] ),
    .A1(net9),
    .S(_043_),
    .X(_056_));
 sg13g2_nor2b_1 _147_ (.A(_071_),
    .B_N(_056_),
    .Y(_030_));
 sg13g2_inv_1 _148_ (.Y(_031_),
    .A(_048_));
 sg13g2_inv_1 _149_ (.Y(_057_),
    .A(short_slots));
 sg13g2_a221oi_1 _150_ (.B2(_074_),
    .C1(_057_),
    .B1(_072_),
    .A1(_065_),
    .Y(_058_),
    .A2(hold_done));
 sg13g2_nand4_1 _151_ (.B(_072_),
    .C(_073_),
    .A(\mode_sync[1] ),
    .Y(_059_),
    .D(_074_));
 sg13g2_nand3_1 _152_ (.B(hold_done),
    .C(\mode_sync[1] ),
    .A(_065_),
    .Y(_060_));
 sg13g2_nand3b_1 _153_ (.B(_059_),
    .C(_060_),
    .Y(_032_),
    .A_N(_058_));
 sg13g2_inv_1 _154_ (.Y(_061_),
    .A(\cycle[2] ));
 sg13g2_mux2_1 _155_ (.A0(_061_),
    .A1(_073_),
    .S(_072_),
    .X(_062_));
 sg13g2_nand2_1 _156_ (.Y(_063_),
    .A(\cycle[2] ),
    .B(_048_));
 sg13g2_o21ai_1 _157_ (.B1(_063_),
    .Y(_033_),
    .A1(_065_),
    .A2(_062_));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_3_0__f_clk (.X(clknet_3_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_1__f_clk (.X(clknet_3_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_2__f_clk (.X(clknet_3_2__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_3__f_clk (.X(clknet_3_3__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_4__f_clk (.X(clknet_3_4__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_5__f_clk (.X(clknet_3_5__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_6__f_clk (.X(clknet_3_6__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_7__f_clk (.X(clknet_3_7__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 clkload1 (.A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 clkload2 (.A(clknet_3_3__leaf_clk));
 sg13g2_inv_1 clkload3 (.A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 clkload4 (.A(clknet_3_5__leaf_clk));
 sg13g2_buf_2 clkload5 (.A(clknet_3_6__leaf_clk));
 sg13g2_buf_2 clkload6 (.A(clknet_3_7__leaf_clk));
 sg13g2_dfrbpq_1 \cycle[0]$_DFFE_PN0P_  (.RESET_B(\release_sync[1] ),
    .D(_024_),
    .Q(\cycle[0] ),
    .CLK(clknet_3_1__leaf_clk));
 sg13g2_dfrbpq_1 \cycle[1]$_DFFE_PN0P_  (.RESET_B(\release_sync[1] ),
    .D(_023_),
    .Q(\cycle[1] ),
    .CLK(clknet_3_1__leaf_clk));
 sg13g2_dfrbpq_1 \cycle[2]$_DFFE_PN0P_  (.RESET_B(\release_sync[1] ),
    .D(_033_),
    .Q(\cycle[2] ),
    .CLK(clknet_3_1__leaf_clk));
 sg13g2_dfrbpq_1 \drive1_fall$_DFF_NN0_  (.RESET_B(net25),
    .D(_000_),
    .Q(drive1_fall),
    .CLK(net31));
 sg13g2_dfrbpq_1 \drive1_rise$_DFFE_PN0P_  (.RESET_B(net23),
    .D(_013_),
    .Q(drive1_rise),
    .CLK(clknet_3_6__leaf_clk));
 sg13g2_dfrbpq_1 \first_fall$_DFF_NN1_  (.RESET_B(net25),
    .D(_009_),
    .Q(_005_),
    .CLK(net30));
 sg13g2_dfrbpq_1 \first_rise$_DFFE_PN1P_  (.RESET_B(net24),
    .D(_012_),
    .Q(_004_),
    .CLK(clknet_3_4__leaf_clk));
 sg13g2_dlygate4sd3_1 hold33 (.A(\mode_sync[0] ),
    .X(net32));
 sg13g2_dlygate4sd3_1 hold34 (.A(\release_sync[0] ),
    .X(net33));
 sg13g2_dfrbpq_1 \hold_count[0]$_DFFE_PN0N_  (.RESET_B(net23),
    .D(_019_),
    .Q(\hold_count[0] ),
    .CLK(clknet_3_3__leaf_clk));
 sg13g2_dfrbpq_1 \hold_count[1]$_DFFE_PN0N_  (.RESET_B(net23),
    .D(_018_),
    .Q(\hold_count[1] ),
    .CLK(clknet_3_3__leaf_clk));
 sg13g2_dfrbpq_1 \hold_count[2]$_DFFE_PN0N_  (.RESET_B(net23),
    .D(_017_),
    .Q(\hold_count[2] ),
    .CLK(clknet_3_2__leaf_clk));
 sg13g2_dfrbpq_1 \hold_count[3]$_DFFE_PN0N_  (.RESET_B(net23),
    .D(_016_),
    .Q(\hold_count[3] ),
    .CLK(clknet_3_2__leaf_clk));
 sg13g2_dfrbpq_1 \hold_count[4]$_DFFE_PN0N_  (.RESET_B(net23),
    .D(_015_),
    .Q(\hold_count[4] ),
    .CLK(clknet_3_3__leaf_clk));
 sg13g2_dfrbpq_1 \hold_count[5]$_DFFE_PN0N_  (.RESET_B(net23),
    .D(_014_),
    .Q(\hold_count[5] ),
    .CLK(clknet_3_2__leaf_clk));
 sg13g2_dfrbpq_1 \hold_count[6]$_DFFE_PN0N_  (.RESET_B(net23),
    .D(_028_),
    .Q(\hold_count[6] ),
    .CLK(clknet_3_3__leaf_clk));
 sg13g2_dfrbpq_1 \hold_done$_DFFE_PN0P_  (.RESET_B(net1),
    .D(_029_),
    .Q(hold_done),
    .CLK(clknet_3_2__leaf_clk));
 sg13g2_buf_1 input2 (.A(bias_ok),
    .X(net1));
 sg13g2_buf_1 input3 (.A(rst_n),
    .X(net2));
 sg13g2_buf_1 input4 (.A(slot_1us),
    .X(net3));
 sg13g2_dfrbpq_1 \mode_sync[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(net3),
    .Q(\mode_sync[0] ),
    .CLK(clknet_3_0__leaf_clk));
 sg13g2_dfrbpq_1 \mode_sync[1]$_DFF_PN0_  (.RESET_B(net1),
    .D(net32),
    .Q(\mode_sync[1] ),
    .CLK(clknet_3_0__leaf_clk));
 sg13g2_dfrbpq_1 \on[0]$_DFFE_PN0P_  (.RESET_B(net24),
    .D(_022_),
    .Q(net6),
    .CLK(clknet_3_4__leaf_clk));
 sg13g2_dfrbpq_1 \on[1]$_DFFE_PN0P_  (.RESET_B(net24),
    .D(_021_),
    .Q(net7),
    .CLK(clknet_3_5__leaf_clk));
 sg13g2_dfrbpq_1 \on[2]$_DFFE_PN0P_  (.RESET_B(net24),
    .D(_020_),
    .Q(net8),
    .CLK(clknet_3_5__leaf_clk));
 sg13g2_dfrbpq_1 \on[3]$_DFFE_PN0P_  (.RESET_B(net24),
    .D(_030_),
    .Q(net9),
    .CLK(clknet_3_4__leaf_clk));
 sg13g2_buf_1 output10 (.A(net9),
    .X(on[3]));
 sg13g2_buf_1 output11 (.A(net10),
    .X(ready));
 sg13g2_buf_1 output12 (.A(net11),
    .X(sel[0]));
 sg13g2_buf_1 output13 (.A(net12),
    .X(sel[1]));
 sg13g2_buf_1 output14 (.A(net13),
    .X(sel[2]));
 sg13g2_buf_1 output15 (.A(net14),
    .X(sel[3]));
 sg13g2_buf_1 output5 (.A(net4),
    .X(drive));
 sg13g2_buf_1 output6 (.A(net5),
    .X(eq));
 sg13g2_buf_1 output7 (.A(net6),
    .X(on[0]));
 sg13g2_buf_1 output8 (.A(net7),
    .X(on[1]));
 sg13g2_buf_1 output9 (.A(net8),
    .X(on[2]));
 sg13g2_buf_1 place24 (.A(\release_sync[1] ),
    .X(net23));
 sg13g2_buf_1 place25 (.A(net25),
    .X(net24));
 sg13g2_buf_1 place26 (.A(\release_sync[1] ),
    .X(net25));
 sg13g2_dfrbpq_1 \ready$_DFFE_PN0P_  (.RESET_B(\release_sync[1] ),
    .D(_031_),
    .Q(net10),
    .CLK(clknet_3_1__leaf_clk));
 sg13g2_dfrbpq_1 \release_sync[0]$_DFF_PN0_  (.RESET_B(clear_n),
    .D(net),
    .Q(\release_sync[0] ),
    .CLK(clknet_3_0__leaf_clk));
 sg13g2_tiehi \release_sync[0]$_DFF_PN0__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \release_sync[1]$_DFF_PN0_  (.RESET_B(clear_n),
    .D(net33),
    .Q(\release_sync[1] ),
    .CLK(clknet_3_0__leaf_clk));
 sg13g2_dfrbpq_1 \short_slots$_DFFE_PN0P_  (.RESET_B(\release_sync[1] ),
    .D(_032_),
    .Q(short_slots),
    .CLK(clknet_3_0__leaf_clk));
 sg13g2_dfrbpq_1 \slot[0]$_DFFE_PN1P_  (.RESET_B(net25),
    .D(_027_),
    .Q(_007_),
    .CLK(clknet_3_6__leaf_clk));
 sg13g2_dfrbpq_1 \slot[1]$_DFFE_PN0P_  (.RESET_B(net24),
    .D(_026_),
    .Q(\slot[1] ),
    .CLK(clknet_3_4__leaf_clk));
 sg13g2_dfrbpq_1 \slot[2]$_DFFE_PN0P_  (.RESET_B(net24),
    .D(_025_),
    .Q(\slot[2] ),
    .CLK(clknet_3_5__leaf_clk));
 sg13g2_dfrbpq_1 \slot[3]$_DFFE_PN0P_  (.RESET_B(net24),
    .D(_011_),
    .Q(\slot[3] ),
    .CLK(clknet_3_5__leaf_clk));
 sg13g2_dfrbpq_1 \slot_fall[0]$_DFF_NN1_  (.RESET_B(net25),
    .D(_010_),
    .Q(_006_),
    .CLK(net29));
 sg13g2_dfrbpq_1 \slot_fall[1]$_DFF_NN0_  (.RESET_B(net25),
    .D(_001_),
    .Q(\slot_fall[1] ),
    .CLK(net28));
 sg13g2_dfrbpq_1 \slot_fall[2]$_DFF_NN0_  (.RESET_B(net25),
    .D(_002_),
    .Q(\slot_fall[2] ),
    .CLK(net27));
 sg13g2_dfrbpq_1 \slot_fall[3]$_DFF_NN0_  (.RESET_B(net25),
    .D(_003_),
    .Q(\slot_fall[3] ),
    .CLK(net26));
endmodule
