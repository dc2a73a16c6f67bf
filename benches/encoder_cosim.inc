* LIBRARY AND LATENCY
* signoff replaces $ROOT with the project root, in included files too. A hand run
* gives the library's absolute path with a later .param encoder_library line.
.param encoder_library="$ROOT/build/cosim/coptiq_encoder_cosim.so"
.include ../build/cosim/encoder_params.inc

.subckt encoder_cosim therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32
+ therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43
+ therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54
+ therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 therm63 therm64 enc_clk pd
+ code0 code1 code2 code3 code4 code5

* INPUT BRIDGES
.model encoder_in adc_bridge (in_low={vddd/2} in_high={vddd/2} rise_delay=20p fall_delay=20p)
atherm [ therm64 therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56 therm55 therm54
+ therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46 therm45 therm44 therm43
+ therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32
+ therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21
+ therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10 therm9
+ therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 ]
+ [ stage64 stage63 stage62 stage61 stage60 stage59 stage58 stage57 stage56 stage55 stage54
+ stage53 stage52 stage51 stage50 stage49 stage48 stage47 stage46 stage45 stage44 stage43
+ stage42 stage41 stage40 stage39 stage38 stage37 stage36 stage35 stage34 stage33 stage32
+ stage31 stage30 stage29 stage28 stage27 stage26 stage25 stage24 stage23 stage22 stage21
+ stage20 stage19 stage18 stage17 stage16 stage15 stage14 stage13 stage12 stage11 stage10 stage9
+ stage8 stage7 stage6 stage5 stage4 stage3 stage2 stage1 ] encoder_in
acontrol [pd enc_clk] [rst clk] encoder_in

* ENCODER
* Verilator orders the inputs as {rst, clk}, stage 64 down to 33, stage 32 down to 1,
* and the outputs from code[5]. The Makefile stops when that order changes.
.model encoder d_cosim (simulation={encoder_library} delay=50p queue_size=256)
aencoder [ rst clk stage64 stage63 stage62 stage61 stage60 stage59 stage58 stage57 stage56
+ stage55 stage54 stage53 stage52 stage51 stage50 stage49 stage48 stage47 stage46 stage45
+ stage44 stage43 stage42 stage41 stage40 stage39 stage38 stage37 stage36 stage35 stage34
+ stage33 stage32 stage31 stage30 stage29 stage28 stage27 stage26 stage25 stage24 stage23
+ stage22 stage21 stage20 stage19 stage18 stage17 stage16 stage15 stage14 stage13 stage12
+ stage11 stage10 stage9 stage8 stage7 stage6 stage5 stage4 stage3 stage2 stage1 ]
+ [bit5 bit4 bit3 bit2 bit1 bit0] encoder

* OUTPUT BRIDGES
.model encoder_out dac_bridge (out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=20p t_fall=20p)
acode [bit5 bit4 bit3 bit2 bit1 bit0] [code5 code4 code3 code2 code1 code0] encoder_out

* INPUT LOADS
* A flop's D pin (1.5 fF) and its wire on every stage, a buffer and wire on enc_clk and pd
cload_therm1 therm1 0 3f
cload_therm2 therm2 0 3f
cload_therm3 therm3 0 3f
cload_therm4 therm4 0 3f
cload_therm5 therm5 0 3f
cload_therm6 therm6 0 3f
cload_therm7 therm7 0 3f
cload_therm8 therm8 0 3f
cload_therm9 therm9 0 3f
cload_therm10 therm10 0 3f
cload_therm11 therm11 0 3f
cload_therm12 therm12 0 3f
cload_therm13 therm13 0 3f
cload_therm14 therm14 0 3f
cload_therm15 therm15 0 3f
cload_therm16 therm16 0 3f
cload_therm17 therm17 0 3f
cload_therm18 therm18 0 3f
cload_therm19 therm19 0 3f
cload_therm20 therm20 0 3f
cload_therm21 therm21 0 3f
cload_therm22 therm22 0 3f
cload_therm23 therm23 0 3f
cload_therm24 therm24 0 3f
cload_therm25 therm25 0 3f
cload_therm26 therm26 0 3f
cload_therm27 therm27 0 3f
cload_therm28 therm28 0 3f
cload_therm29 therm29 0 3f
cload_therm30 therm30 0 3f
cload_therm31 therm31 0 3f
cload_therm32 therm32 0 3f
cload_therm33 therm33 0 3f
cload_therm34 therm34 0 3f
cload_therm35 therm35 0 3f
cload_therm36 therm36 0 3f
cload_therm37 therm37 0 3f
cload_therm38 therm38 0 3f
cload_therm39 therm39 0 3f
cload_therm40 therm40 0 3f
cload_therm41 therm41 0 3f
cload_therm42 therm42 0 3f
cload_therm43 therm43 0 3f
cload_therm44 therm44 0 3f
cload_therm45 therm45 0 3f
cload_therm46 therm46 0 3f
cload_therm47 therm47 0 3f
cload_therm48 therm48 0 3f
cload_therm49 therm49 0 3f
cload_therm50 therm50 0 3f
cload_therm51 therm51 0 3f
cload_therm52 therm52 0 3f
cload_therm53 therm53 0 3f
cload_therm54 therm54 0 3f
cload_therm55 therm55 0 3f
cload_therm56 therm56 0 3f
cload_therm57 therm57 0 3f
cload_therm58 therm58 0 3f
cload_therm59 therm59 0 3f
cload_therm60 therm60 0 3f
cload_therm61 therm61 0 3f
cload_therm62 therm62 0 3f
cload_therm63 therm63 0 3f
cload_therm64 therm64 0 3f
cload_clk enc_clk 0 5f
cload_pd pd 0 5f
.ends
