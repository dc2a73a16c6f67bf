Encoder cosim smoke test
.include encoder_cosim.inc

* PATTERNS
* One pattern a 8 ns slot, changing 0.5 ns into the slot and captured on the
* enc_clk edge 4 ns into it. Each code is read half a period before the edge
* that follows the one on which it should appear.
*
* slot  pattern                          code
* 0     all 64 stages, pd high           0
* 1     stages 1 to 5, pd high           0
* 2     stage 1                          1
* 3     all zeros                        0
* 4     stages 1 to 17                   17
* 5     stages 1 to 30, bubble at 20     29
* 6     stages 1 to 30 and 32            31
* 7     stages 1 to 62                   62
* 8     all ones, clipped                63
* 9     stages 1 to 40                   40
* 10    stages 1 to 63                   63
* 11    stages 1 to 32                   32
* 12    stages 1 to 33                   33
* 13    stages 1 to 50                   50

.param vdd=1.2 vddd=1.2
.param period=8n slots=14
.param pd_rise='(slots - 1 + encoder_latency)*period + 1n'

* ENCODER
xencoder therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24
+ therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36
+ therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48
+ therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60
+ therm61 therm62 therm63 therm64 enc_clk pd code0 code1 code2 code3 code4 code5 encoder_cosim

* CLOCK AND POWER-DOWN
* pd is released between edges, and asserted again between edges to show that
* the reset clears code without a clock.
venc_clk enc_clk 0 pulse(0 {vdd} 4n 30p 30p 3.97n {period})
vpd pd 0 pwl(0 {vdd} 14n {vdd} 14.03n 0 {pd_rise} 0 {pd_rise + 30p} {vdd})

* THERMOMETER
vtherm1 therm1 0 pwl(0 {vdd} 24.5n {vdd} 24.53n 0 32.5n 0 32.53n {vdd})
vtherm2 therm2 0 pwl(0 {vdd} 16.5n {vdd} 16.53n 0 32.5n 0 32.53n {vdd})
vtherm3 therm3 0 pwl(0 {vdd} 16.5n {vdd} 16.53n 0 32.5n 0 32.53n {vdd})
vtherm4 therm4 0 pwl(0 {vdd} 16.5n {vdd} 16.53n 0 32.5n 0 32.53n {vdd})
vtherm5 therm5 0 pwl(0 {vdd} 16.5n {vdd} 16.53n 0 32.5n 0 32.53n {vdd})
vtherm6 therm6 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm7 therm7 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm8 therm8 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm9 therm9 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm10 therm10 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm11 therm11 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm12 therm12 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm13 therm13 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm14 therm14 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm15 therm15 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm16 therm16 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm17 therm17 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 32.5n 0 32.53n {vdd})
vtherm18 therm18 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm19 therm19 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm20 therm20 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 48.5n 0 48.53n {vdd})
vtherm21 therm21 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm22 therm22 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm23 therm23 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm24 therm24 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm25 therm25 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm26 therm26 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm27 therm27 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm28 therm28 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm29 therm29 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm30 therm30 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 40.5n 0 40.53n {vdd})
vtherm31 therm31 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd})
vtherm32 therm32 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 48.5n 0 48.53n {vdd})
vtherm33 therm33 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 88.5n {vdd} 88.53n 0
+ 96.5n 0 96.53n {vdd})
vtherm34 therm34 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 88.5n {vdd} 88.53n 0
+ 104.5n 0 104.53n {vdd})
vtherm35 therm35 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 88.5n {vdd} 88.53n 0
+ 104.5n 0 104.53n {vdd})
vtherm36 therm36 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 88.5n {vdd} 88.53n 0
+ 104.5n 0 104.53n {vdd})
vtherm37 therm37 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 88.5n {vdd} 88.53n 0
+ 104.5n 0 104.53n {vdd})
vtherm38 therm38 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 88.5n {vdd} 88.53n 0
+ 104.5n 0 104.53n {vdd})
vtherm39 therm39 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 88.5n {vdd} 88.53n 0
+ 104.5n 0 104.53n {vdd})
vtherm40 therm40 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 88.5n {vdd} 88.53n 0
+ 104.5n 0 104.53n {vdd})
vtherm41 therm41 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm42 therm42 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm43 therm43 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm44 therm44 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm45 therm45 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm46 therm46 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm47 therm47 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm48 therm48 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm49 therm49 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm50 therm50 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0 104.5n 0 104.53n {vdd})
vtherm51 therm51 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm52 therm52 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm53 therm53 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm54 therm54 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm55 therm55 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm56 therm56 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm57 therm57 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm58 therm58 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm59 therm59 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm60 therm60 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm61 therm61 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm62 therm62 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 56.5n 0 56.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm63 therm63 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 64.5n 0 64.53n {vdd} 72.5n {vdd} 72.53n 0
+ 80.5n 0 80.53n {vdd} 88.5n {vdd} 88.53n 0)
vtherm64 therm64 0 pwl(0 {vdd} 8.5n {vdd} 8.53n 0 64.5n 0 64.53n {vdd} 72.5n {vdd} 72.53n 0)

* CODE AS A NUMBER
bword word 0 v = 1*u(v(code0) - {vddd/2}) + 2*u(v(code1) - {vddd/2}) + 4*u(v(code2) - {vddd/2}) +
+ 8*u(v(code3) - {vddd/2}) + 16*u(v(code4) - {vddd/2}) + 32*u(v(code5) - {vddd/2})

* Codes are read half a period after the capturing edge, so a 100 ps step and reltol 1e-3
* give the same codes as 10 ps and 1e-4.
.option reltol=1e-3
.tran 100p {(slots + encoder_latency)*period + 4n}

* CHECKS
.meas tran code_0 find v(word) at='(0 + encoder_latency)*period'
.meas tran code_1 find v(word) at='(1 + encoder_latency)*period'
.meas tran code_2 find v(word) at='(2 + encoder_latency)*period'
.meas tran code_3 find v(word) at='(3 + encoder_latency)*period'
.meas tran code_4 find v(word) at='(4 + encoder_latency)*period'
.meas tran code_5 find v(word) at='(5 + encoder_latency)*period'
.meas tran code_6 find v(word) at='(6 + encoder_latency)*period'
.meas tran code_7 find v(word) at='(7 + encoder_latency)*period'
.meas tran code_8 find v(word) at='(8 + encoder_latency)*period'
.meas tran code_9 find v(word) at='(9 + encoder_latency)*period'
.meas tran code_10 find v(word) at='(10 + encoder_latency)*period'
.meas tran code_11 find v(word) at='(11 + encoder_latency)*period'
.meas tran code_12 find v(word) at='(12 + encoder_latency)*period'
.meas tran code_13 find v(word) at='(13 + encoder_latency)*period'
.meas tran code_pd_rise find v(word) at='pd_rise + 2n'
.meas tran smoke_mismatches param='min(1, abs(code_0 - 0)) + min(1, abs(code_1 - 0)) +
+ min(1, abs(code_2 - 1)) + min(1, abs(code_3 - 0)) + min(1, abs(code_4 - 17)) +
+ min(1, abs(code_5 - 29)) + min(1, abs(code_6 - 31)) + min(1, abs(code_7 - 62)) +
+ min(1, abs(code_8 - 63)) + min(1, abs(code_9 - 40)) + min(1, abs(code_10 - 63)) +
+ min(1, abs(code_11 - 32)) + min(1, abs(code_12 - 33)) + min(1, abs(code_13 - 50)) +
+ min(1, abs(code_pd_rise))'

.end
