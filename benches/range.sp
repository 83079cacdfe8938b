Snarl code range, period at codes 0 and 63 against the target

.include ../blocks/snarl_osc.spice

* supply
Vdd vdd 0 pwl(0 0 10u {vdd})

* code bits through 1 kohm, all low for code 0 and altered high for code 63
Vc0 code0_src 0 0
Vc1 code1_src 0 0
Vc2 code2_src 0 0
Vc3 code3_src 0 0
Vc4 code4_src 0 0
Vc5 code5_src 0 0
Rc0 code0_src code0 1k
Rc1 code1_src code1 1k
Rc2 code2_src code2 1k
Rc3 code3_src code3 1k
Rc4 code4_src code4 1k
Rc5 code5_src code5 1k

* TC bits 5
Rt0 vdd tc0 1k
Vt1 tc1_src 0 0
Rt1 tc1_src tc1 1k
Rt2 vdd tc2 1k
Vt3 tc3_src 0 0
Rt3 tc3_src tc3 1k

* timer, clock loaded as it leaves the IP
* amplifier in calibration mode, in which the search meets the range
Xdut vdd 0 code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 0 clk snarl_osc
Cclk clk 0 10f

.control
  save v(clk) v(vdd)
  let target_us = 1e6 / 32768

  * code 0, four periods after the bias has settled
  tran 50n 750u 0 200n
  let half = v(vdd)[length(v(vdd)) - 1] / 2
  set half = "$&half"
  meas tran t_low_a when v(clk)=$half rise=1 from=350u
  meas tran t_low_b when v(clk)=$half rise=5 from=350u
  let low_us = (t_low_b - t_low_a) / 4 * 1e6
  set low_us = "$&low_us"

  * code 63
  let high = v(vdd)[length(v(vdd)) - 1]
  set high = "$&high"
  alter Vc0 dc = $high
  alter Vc1 dc = $high
  alter Vc2 dc = $high
  alter Vc3 dc = $high
  alter Vc4 dc = $high
  alter Vc5 dc = $high
  tran 50n 750u 0 200n
  meas tran t_high_a when v(clk)=$half rise=1 from=350u
  meas tran t_high_b when v(clk)=$half rise=5 from=350u
  let high_us = (t_high_b - t_high_a) / 4 * 1e6

  let period_code0_us = $low_us
  let period_code63_us = high_us
  let low_margin_pct = 100 * (target_us - period_code0_us) / target_us
  let high_margin_pct = 100 * (period_code63_us - target_us) / target_us
  echo period_code0_us = $&period_code0_us
  echo period_code63_us = $&period_code63_us
  echo low_margin_pct = $&low_margin_pct
  echo high_margin_pct = $&high_margin_pct
.endc

.end
