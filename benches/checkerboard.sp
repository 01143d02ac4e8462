checkerboard -- physical checkerboard written and read back at 50 MHz
* ==============================================================================
* checkerboard.sp        checkerboard write and read of 64 words
* ==============================================================================

.param vref = 0.20
.include $ROOT/spice/labis_array.spice
.include $ROOT/spice/labis_control.spice
.include $ROOT/spice/labis_puf256.spice
.include $ROOT/benches/macro_fixture.spice

* ------------------------------------------------------------------------------
* Timing: five edges in off-low, fast VDD ramp with the clock stopped,
* then from 320 ns a dummy cycle, 64 writes and 64 reads
* ------------------------------------------------------------------------------
.param period = 20n
.param restart = 320n
.param edge = 150p

vclk0  clk_s  clk_r  pwl 0 0 10n 0 10.15n {vdd} 20n {vdd} 20.15n 0 30n 0 30.15n {vdd} 40n {vdd}
+ 40.15n 0 50n 0 50.15n {vdd} 60n {vdd} 60.15n 0 70n 0 70.15n {vdd} 80n {vdd} 80.15n 0
+ 90n 0 90.15n {vdd} 100n {vdd} 100.15n 0
vclk1  clk_r  0      pulse 0 {vdd} {restart} {edge} {edge} {period/2 - edge} {period}

vpwr0  pwr0_s 0 0
vpwr1  pwr1_s 0 pwl 0 0 80n 0 80.15n {vdd}
vslow  slow_s 0 0
vce    ce_s   0 pwl 0 0 300n 0 300.15n {vdd}
vwe    we_s   0 pwl 0 0 300n 0 300.15n {vdd} {restart + 64.5*period} {vdd} {restart + 64.5*period + edge} 0

* address counter: word n in the cycle that starts at restart + (n+1)*period
va0 a0_s 0 pulse 0 {vdd} {restart + 1.5*period}  {edge} {edge} {1*period - edge}  {2*period}
va1 a1_s 0 pulse 0 {vdd} {restart + 2.5*period}  {edge} {edge} {2*period - edge}  {4*period}
va2 a2_s 0 pulse 0 {vdd} {restart + 4.5*period}  {edge} {edge} {4*period - edge}  {8*period}
va3 a3_s 0 pulse 0 {vdd} {restart + 8.5*period}  {edge} {edge} {8*period - edge}  {16*period}
va4 a4_s 0 pulse 0 {vdd} {restart + 16.5*period} {edge} {edge} {16*period - edge} {32*period}
va5 a5_s 0 pulse 0 {vdd} {restart + 32.5*period} {edge} {edge} {32*period - edge} {64*period}

* physical checkerboard: D = A0 xor A2, one pattern of eight words repeated
vdata  d_s 0 pwl 0 0 20n 0 20.15n {vdd} 40n {vdd} 40.15n 0 60n 0 60.15n {vdd} 100n {vdd} 100.15n 0
+ 120n 0 120.15n {vdd} 140n {vdd} 140.15n 0 160n 0 r=0 td={restart + 0.5*period}
xbd0  d_s vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1  d_s vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2  d_s vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3  d_s vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2

.option klu
.control
set noaskquit
save v(q0) v(q1) v(q2) v(q3) v(clk)
tran 0.5n 2940n

* a transient that stops early voids the run
let t_end = time[length(time) - 1]
if t_end lt 2940e-9 * 0.9999
  echo "transient stopped early at $&t_end s"
  quit 3
end

* read cycles: word n is read at the edge restart + (65+n)*period
let errors = 0
let words = 0
let worst_ns = 0
let n = 0
while n lt 64
  let expected = (floor(n/1) % 2 + floor(n/4) % 2) % 2
  let sample = 320e-9 + (65 + n) * 20e-9 + 15e-9
  let bit = 0
  while bit lt 4
    set b = $&bit
    meas tran value find v(q{$b}) at=$&sample
    let got = value gt 0.9
    if got ne expected
      let errors = errors + 1
    end
    let bit = bit + 1
  end
  let words = words + 1
  let n = n + 1
end
echo "words = $&words"
echo "errors = $&errors"
.endc
.end
