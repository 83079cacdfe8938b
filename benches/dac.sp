Snarl resistor DAC: R(code), DNL and TC at 10 nA

.include ../blocks/snarl_rdac.spice

* supply
Vdd vdd 0 {vdd}

* code bits
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode4 code4 0 {vdd}
Vcode5 code5 0 0

* TC bits at the design value 5
Vtc0 tc0 0 {vdd}
Vtc1 tc1 0 0
Vtc2 tc2 0 {vdd}
Vtc3 tc3 0 0

* DAC fed with the bias current
Itop 0 top 10n
Xdac vdd 0 top code0 code1 code2 code3 code4 code5 tc0 tc1 tc2 tc3 snarl_rdac

* lone resistors of each film at 10 nA, for the TC of each material
Igeneric 0 generic 10n
Xgeneric generic 0 sky130_fd_pr__res_generic_po w=1 l=201.45
Ihigh 0 high 10n
Xhigh high 0 0 sky130_fd_pr__res_high_po_0p69 l=31.64

.control
  * results live in one plot, because every op opens a new one
  op
  set first = $curplot
  setplot new
  set keep = $curplot
  let high_level = {$first}.vdd
  destroy $first
  let temps = vector(4)
  let temps[1] = -20
  let temps[2] = 27
  let temps[3] = 70
  let rall = vector(256)
  let rlone = vector(8)
  let rtrim = vector(32)
  let tc_codes = vector(4)
  let tc_codes[0] = 28
  let tc_codes[1] = 11
  let tc_codes[2] = 25
  let tc_codes[3] = 44

  * pass 0 keeps the deck temperature, passes 1 to 3 set it
  let pass = 0
  while pass lt 4
    if pass gt 0
      let tnow = temps[pass]
      option temp = $&tnow
    end

    * all 64 codes
    let code = 0
    while code lt 64
      let rest = code
      let bit0 = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let bit1 = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let bit2 = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let bit3 = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let bit4 = rest - 2 * floor(rest / 2)
      let bit5 = floor(rest / 2)
      alter vcode0 dc = bit0 * high_level
      alter vcode1 dc = bit1 * high_level
      alter vcode2 dc = bit2 * high_level
      alter vcode3 dc = bit3 * high_level
      alter vcode4 dc = bit4 * high_level
      alter vcode5 dc = bit5 * high_level
      op
      set last = $curplot
      setplot $keep
      let rall[64 * pass + code] = {$last}.top / 10n
      let rlone[2 * pass] = {$last}.generic / 10n
      let rlone[2 * pass + 1] = {$last}.high / 10n
      destroy $last

      * C0 to C4 close together at the 31 to 32 carry
      if pass eq 0 and code eq 0
        let ron_carry = 1 / @m.xdac.xswc0.msky130_fd_pr__nfet_01v8[gds]
        let ron_carry = ron_carry + 1 / @m.xdac.xswc1.msky130_fd_pr__nfet_01v8[gds]
        let ron_carry = ron_carry + 1 / @m.xdac.xswc2.msky130_fd_pr__nfet_01v8[gds]
        let ron_carry = ron_carry + 1 / @m.xdac.xswc3.msky130_fd_pr__nfet_01v8[gds]
        let ron_carry = ron_carry + 1 / @m.xdac.xswc4.msky130_fd_pr__nfet_01v8[gds]
      end

      * open code switches and the four open trim switches of TC code 5
      if pass eq 0 and code eq 63
        let leak = abs(@m.xdac.xswc0.msky130_fd_pr__nfet_01v8[id])
        let leak = leak + abs(@m.xdac.xswc1.msky130_fd_pr__nfet_01v8[id])
        let leak = leak + abs(@m.xdac.xswc2.msky130_fd_pr__nfet_01v8[id])
        let leak = leak + abs(@m.xdac.xswc3.msky130_fd_pr__nfet_01v8[id])
        let leak = leak + abs(@m.xdac.xswc4.msky130_fd_pr__nfet_01v8[id])
        let leak = leak + abs(@m.xdac.xswc5.msky130_fd_pr__nfet_01v8[id])
        let leak = leak + abs(@m.xdac.xswg0.msky130_fd_pr__nfet_01v8[id])
        let leak = leak + abs(@m.xdac.xswh1.msky130_fd_pr__nfet_01v8[id])
        let leak = leak + abs(@m.xdac.xswg2.msky130_fd_pr__nfet_01v8[id])
        let leak = leak + abs(@m.xdac.xswh3.msky130_fd_pr__nfet_01v8[id])
      end
      let code = code + 1
    end

    * TC codes 0 and 15 at codes 28, 11, 25 and 44
    if pass gt 0
      let index = 0
      while index lt 4
        let rest = tc_codes[index]
        let bit0 = rest - 2 * floor(rest / 2)
        let rest = floor(rest / 2)
        let bit1 = rest - 2 * floor(rest / 2)
        let rest = floor(rest / 2)
        let bit2 = rest - 2 * floor(rest / 2)
        let rest = floor(rest / 2)
        let bit3 = rest - 2 * floor(rest / 2)
        let rest = floor(rest / 2)
        let bit4 = rest - 2 * floor(rest / 2)
        let bit5 = floor(rest / 2)
        alter vcode0 dc = bit0 * high_level
        alter vcode1 dc = bit1 * high_level
        alter vcode2 dc = bit2 * high_level
        alter vcode3 dc = bit3 * high_level
        alter vcode4 dc = bit4 * high_level
        alter vcode5 dc = bit5 * high_level
        alter vtc0 dc = 0
        alter vtc1 dc = 0
        alter vtc2 dc = 0
        alter vtc3 dc = 0
        op
        set last = $curplot
        setplot $keep
        let rtrim[8 * index + 2 * pass] = {$last}.top / 10n
        destroy $last
        alter vtc0 dc = high_level
        alter vtc1 dc = high_level
        alter vtc2 dc = high_level
        alter vtc3 dc = high_level
        op
        set last = $curplot
        setplot $keep
        let rtrim[8 * index + 2 * pass + 1] = {$last}.top / 10n
        destroy $last
        let index = index + 1
      end
      alter vtc1 dc = 0
      alter vtc3 dc = 0
    end
    let pass = pass + 1
  end

  * figures at the deck temperature
  let rdeck = rall[0,63]
  let steps = rdeck[1,63] - rdeck[0,62]
  let step_mean = (rdeck[63] - rdeck[0]) / 63
  let r_code28_ohm = rdeck[28]
  let r_min_ohm = rdeck[0]
  let r_max_ohm = rdeck[63]
  let dnl_max_lsb = vecmax(abs(steps / step_mean - 1))
  let monotonic = vecmin(steps) gt 0
  let ron_carry_ohm = ron_carry
  let ron_carry_units = ron_carry / step_mean
  let leak_pa = leak * 1e12
  echo r_code28_ohm = $&r_code28_ohm
  echo r_min_ohm = $&r_min_ohm
  echo r_max_ohm = $&r_max_ohm
  echo dnl_max_lsb = $&dnl_max_lsb
  echo monotonic = $&monotonic
  echo ron_carry_ohm = $&ron_carry_ohm
  echo ron_carry_units = $&ron_carry_units
  echo leak_pa = $&leak_pa

  * TC from -20 to 70 C, referred to 27 C
  let tc_mix_ppm = (rall[192 + 28] - rall[64 + 28]) / (rall[128 + 28] * 90) * 1e6
  let tc_generic_ppm = (rlone[6] - rlone[2]) / (rlone[4] * 90) * 1e6
  let tc_high_ppm = (rlone[7] - rlone[3]) / (rlone[5] * 90) * 1e6
  let tc_trim_low_ppm = (rtrim[6] - rtrim[2]) / (rtrim[4] * 90) * 1e6
  let tc_trim_high_ppm = (rtrim[7] - rtrim[3]) / (rtrim[5] * 90) * 1e6
  let r_code28_cold_ohm = rall[64 + 28]
  let r_code28_room_ohm = rall[128 + 28]
  let r_code28_hot_ohm = rall[192 + 28]
  let dnl_cold = vecmax(abs((rall[65,127] - rall[64,126]) / ((rall[127] - rall[64]) / 63) - 1))
  let dnl_hot = vecmax(abs((rall[193,255] - rall[192,254]) / ((rall[255] - rall[192]) / 63) - 1))
  let dnl_all_lsb = max(dnl_max_lsb, max(dnl_cold, dnl_hot))
  echo tc_mix_ppm = $&tc_mix_ppm
  echo tc_generic_ppm = $&tc_generic_ppm
  echo tc_high_ppm = $&tc_high_ppm
  echo tc_trim_low_ppm = $&tc_trim_low_ppm
  echo tc_trim_high_ppm = $&tc_trim_high_ppm
  echo r_code28_cold_ohm = $&r_code28_cold_ohm
  echo r_code28_room_ohm = $&r_code28_room_ohm
  echo r_code28_hot_ohm = $&r_code28_hot_ohm
  echo dnl_all_lsb = $&dnl_all_lsb

  * TC change of one TC step, -20 to 70 C, from TC codes 0 and 15
  * Every part of the period scales with R, so the period TC of one step is this figure to first order.
  let tc_step_ppm = (tc_trim_high_ppm - tc_trim_low_ppm) / 15
  let tc_step_ppm_c11 = ((rtrim[15] - rtrim[11]) / rtrim[13] - (rtrim[14] - rtrim[10]) / rtrim[12]) / (90 * 15) * 1e6
  let tc_step_ppm_c25 = ((rtrim[23] - rtrim[19]) / rtrim[21] - (rtrim[22] - rtrim[18]) / rtrim[20]) / (90 * 15) * 1e6
  let tc_step_ppm_c44 = ((rtrim[31] - rtrim[27]) / rtrim[29] - (rtrim[30] - rtrim[26]) / rtrim[28]) / (90 * 15) * 1e6
  echo tc_step_ppm = $&tc_step_ppm
  echo tc_step_ppm_c11 = $&tc_step_ppm_c11
  echo tc_step_ppm_c25 = $&tc_step_ppm_c25
  echo tc_step_ppm_c44 = $&tc_step_ppm_c44

  * TC bits moved from the design value after calibration, 27 C
  let r_tc15_shift_pct = 100 * (rtrim[5] - rall[128 + 28]) / rall[128 + 28]
  echo r_tc15_shift_pct = $&r_tc15_shift_pct
.endc
.end
