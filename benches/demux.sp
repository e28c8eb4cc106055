demux bench: divider from a 4 GHz CML clock through rx_cml_to_cmos, demux on a PRBS7 pattern

* SUPPLY AND BIAS
* The demux has its own supply source so that its current can be read alone.
V1 VDD 0 {vdd}
VM VDDM 0 {vdd}
I1 VDD IREF 20u
Xb IREF VBN VREF VDD 0 rx_bias

* CLOCK PATH
* 4 GHz CML ring phase with 15 ps edges through 500 ohm a side. tdclk moves the clock
* against the data and is swept in the control block.
.param tdclk=0
VCP SCP 0 PWL(0 {vdd} 15p {vdd-0.3} 125p {vdd-0.3} 140p {vdd} 250p {vdd}) r=0 td={tdclk}
VCN SCN 0 PWL(0 {vdd-0.3} 15p {vdd} 125p {vdd} 140p {vdd-0.3} 250p {vdd-0.3}) r=0 td={tdclk}
RCP SCP CKP 500
RCN SCN CKN 500
Xc CKP CKN CK VBN VDD 0 rx_cml_to_cmos
Xd CK CLK2G CLK1G WCLK VDD 0 rx_divider
CL1 CLK1G 0 5f
CLW WCLK 0 5f

* DATA
* PRBS7 with bit 4g+k on Dk during group g, 15 ps edges through 1 kohm, about the output
* resistance of the converter's last inverter. Groups start at 100 ps + g x 250 ps.
VD0 SD0 0 PWL(
+ 0 0 842.5p 0 857.5p {vdd} 1092.5p {vdd} 1107.5p 0 1342.5p 0 1357.5p {vdd} 1842.5p {vdd} 1857.5p 0 
+ 2342.5p 0 2357.5p {vdd} 3092.5p {vdd} 3107.5p 0 3342.5p 0 3357.5p {vdd} 3592.5p {vdd} 3607.5p 0 
+ 3842.5p 0 3857.5p {vdd} 4092.5p {vdd} 4107.5p 0 4592.5p 0 4607.5p {vdd} 5842.5p {vdd} 5857.5p 0 
+ 6092.5p 0 6107.5p {vdd} 6342.5p {vdd} 6357.5p 0 7342.5p 0 7357.5p {vdd} 8092.5p {vdd} 8107.5p 0 
+ 8842.5p 0 8857.5p {vdd} 9092.5p {vdd} 9107.5p 0 9592.5p 0 9607.5p {vdd} 9842.5p {vdd} 9857.5p 0 
+ 10342.5p 0 10357.5p {vdd} 10842.5p {vdd} 10857.5p 0 11092.5p 0 11107.5p {vdd} 
+ 11592.5p {vdd} 11607.5p 0 11842.5p 0 11857.5p {vdd} 12092.5p {vdd} 12107.5p 0 
+ 12342.5p 0 12357.5p {vdd} 12842.5p {vdd} 12857.5p 0 13092.5p 0 13107.5p {vdd} )
RD0 SD0 D0 1k
VD1 SD1 0 PWL(
+ 0 0 842.5p 0 857.5p {vdd} 1092.5p {vdd} 1107.5p 0 1592.5p 0 1607.5p {vdd} 1842.5p {vdd} 1857.5p 0 
+ 2342.5p 0 2357.5p {vdd} 2842.5p {vdd} 2857.5p 0 3092.5p 0 3107.5p {vdd} 3592.5p {vdd} 3607.5p 0 
+ 3842.5p 0 3857.5p {vdd} 4092.5p {vdd} 4107.5p 0 4342.5p 0 4357.5p {vdd} 4842.5p {vdd} 4857.5p 0 
+ 5092.5p 0 5107.5p {vdd} 6092.5p {vdd} 6107.5p 0 6342.5p 0 6357.5p {vdd} 6842.5p {vdd} 6857.5p 0 
+ 7592.5p 0 7607.5p {vdd} 8092.5p {vdd} 8107.5p 0 8342.5p 0 8357.5p {vdd} 8592.5p {vdd} 8607.5p 0 
+ 9092.5p 0 9107.5p {vdd} 9342.5p {vdd} 9357.5p 0 9592.5p 0 9607.5p {vdd} 10342.5p {vdd} 10357.5p 0 
+ 10592.5p 0 10607.5p {vdd} 11342.5p {vdd} 11357.5p 0 11842.5p 0 11857.5p {vdd} 
+ 12342.5p {vdd} 12357.5p 0 12842.5p 0 12857.5p {vdd} 13092.5p {vdd} 13107.5p 0 
+ 13342.5p 0 13357.5p {vdd} 13592.5p {vdd} 13607.5p 0 13842.5p 0 13857.5p {vdd} )
RD1 SD1 D1 1k
VD2 SD2 0 PWL(
+ 0 0 342.5p 0 357.5p {vdd} 592.5p {vdd} 607.5p 0 1092.5p 0 1107.5p {vdd} 1342.5p {vdd} 1357.5p 0 
+ 1592.5p 0 1607.5p {vdd} 2342.5p {vdd} 2357.5p 0 2592.5p 0 2607.5p {vdd} 3342.5p {vdd} 3357.5p 0 
+ 3842.5p 0 3857.5p {vdd} 4342.5p {vdd} 4357.5p 0 4842.5p 0 4857.5p {vdd} 5092.5p {vdd} 5107.5p 0 
+ 5342.5p 0 5357.5p {vdd} 5592.5p {vdd} 5607.5p 0 5842.5p 0 5857.5p {vdd} 6092.5p {vdd} 6107.5p 0 
+ 6342.5p 0 6357.5p {vdd} 8092.5p {vdd} 8107.5p 0 9592.5p 0 9607.5p {vdd} 9842.5p {vdd} 9857.5p 0 
+ 11092.5p 0 11107.5p {vdd} 11592.5p {vdd} 11607.5p 0 12592.5p 0 12607.5p {vdd} 
+ 12842.5p {vdd} 12857.5p 0 13092.5p 0 13107.5p {vdd} 13342.5p {vdd} 13357.5p 0 )
RD2 SD2 D2 1k
VD3 SD3 0 PWL(
+ 0 0 1592.5p 0 1607.5p {vdd} 1842.5p {vdd} 1857.5p 0 3092.5p 0 3107.5p {vdd} 
+ 3592.5p {vdd} 3607.5p 0 4592.5p 0 4607.5p {vdd} 4842.5p {vdd} 4857.5p 0 5092.5p 0 5107.5p {vdd} 
+ 5342.5p {vdd} 5357.5p 0 6092.5p 0 6107.5p {vdd} 7092.5p {vdd} 7107.5p 0 7592.5p 0 7607.5p {vdd} 
+ 7842.5p {vdd} 7857.5p 0 8592.5p 0 8607.5p {vdd} 8842.5p {vdd} 8857.5p 0 9092.5p 0 9107.5p {vdd} 
+ 9592.5p {vdd} 9607.5p 0 10092.5p 0 10107.5p {vdd} 10842.5p {vdd} 10857.5p 0 
+ 11092.5p 0 11107.5p {vdd} 11342.5p {vdd} 11357.5p 0 11592.5p 0 11607.5p {vdd} 
+ 11842.5p {vdd} 11857.5p 0 12342.5p 0 12357.5p {vdd} 13592.5p {vdd} 13607.5p 0 
+ 13842.5p 0 13857.5p {vdd} )
RD3 SD3 D3 1k
Xm D0 D1 D2 D3 CLK2G CLK1G DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDDM 0 rx_demux
CO0 DOUT0 0 2f
CO1 DOUT1 0 2f
CO2 DOUT2 0 2f
CO3 DOUT3 0 2f
CO4 DOUT4 0 2f
CO5 DOUT5 0 2f
CO6 DOUT6 0 2f
CO7 DOUT7 0 2f
CO8 DOUT8 0 2f
CO9 DOUT9 0 2f
CO10 DOUT10 0 2f
CO11 DOUT11 0 2f
CO12 DOUT12 0 2f
CO13 DOUT13 0 2f
CO14 DOUT14 0 2f
CO15 DOUT15 0 2f
* At -40 C the kit's devices leak so little that latch and stack nodes float, and the
* operating point turns to NaN. A 10 Gohm shunt on every node, 70 pA at most, cures it.
.options noinit rshunt=1e10
.tran 5p 4.3n

.control
compose pattern values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1
let step = 5p
let first_edge = 100p
let ui = 250p
let start_time = 1.2n
let phases = 16
let ok = 0*vector(16)
let delay = 0*vector(16)

* PHASE SWEEP
* Sixteen clock delays, half a ring phase (15.6 ps) apart, two words each.
let words = 2
let p = 0
repeat 16
  let td = p*ui/phases
  alterparam tdclk = $&td
  reset
  let last_index = 0
  let best_errors = 32*words
  let reverse_errors = 0
  let clock_delay = 0
  run
  linearize v(vdd) v(clk2g) v(clk1g) i(vm) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
  let half = 0.5*v(vdd)[0]
  let last_index = length(v(vdd)) - 2
  * first CLK2G rising edge after start_time, and its delay after the last data edge
  let n = floor(start_time/step)
  repeat 400
    let n = n + 1
    if n ge last_index
      break
    end
    let rising = (v(clk2g)[n] le half) and (v(clk2g)[n+1] gt half)
    if rising
      break
    end
  end
  let t_rise = (n + (half - v(clk2g)[n])/(v(clk2g)[n+1] - v(clk2g)[n]))*step
  let clock_delay = t_rise - first_edge - ui*floor((t_rise - first_edge)/ui)
  * each DOUT 150 ps and 950 ps after each CLK1G rising edge
  let early = 0*vector(16*words)
  let late = 0*vector(16*words)
  let early_reverse = 0*vector(16*words)
  let offset_early = floor(150p/step + 0.5)
  let offset_late = floor(950p/step + 0.5)
  let n = floor(start_time/step)
  let m = 0
  while m lt words
    repeat 400
      let n = n + 1
      if n ge last_index
        break
      end
      let rising = (v(clk1g)[n] le half) and (v(clk1g)[n+1] gt half)
      if rising
        break
      end
    end
    let n_early = min(n + offset_early, last_index)
    let n_late = min(n + offset_late, last_index)
    let b = 0
    foreach out 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let early[16*m + b] = v(dout$out)[n_early] gt half
      let late[16*m + b] = v(dout$out)[n_late] gt half
      let early_reverse[16*m + 15 - b] = early[16*m + b]
      let b = b + 1
    end
    let m = m + 1
  end
  * best alignment of the words on the pattern, in whole groups of four
  let best_errors = 32*words
  let reverse_errors = 32*words
  let bits = 16*words
  let g = 0
  repeat 56
    if 4*g + bits gt length(pattern)
      break
    end
    let expected = pattern[4*g, 4*g + bits - 1]
    let found = bits*(mean(abs(early - expected)) + mean(abs(late - expected)))
    if found lt best_errors
      let best_errors = found
    end
    let found = bits*mean(abs(early_reverse - expected))
    if found lt reverse_errors
      let reverse_errors = found
    end
    let g = g + 1
  end
  set found_errors = "$&best_errors"
  set found_reverse = "$&reverse_errors"
  set found_delay = "$&clock_delay"

  setplot const
  let delay[p] = $found_delay
  if $found_errors eq 0
    let ok[p] = 1
  end
  echo "phase $&p delay $found_delay errors $found_errors"
  let p = p + 1
end

* CORRECT WINDOW
* Take the longest run of good phases, going once round the period.
let best_run = 0
let best_start = 0
let start = 0
repeat 16
  let run_length = 0
  let q = start
  repeat 16
    let wrapped = q - phases*floor(q/phases)
    if ok[wrapped] eq 0
      break
    end
    let run_length = run_length + 1
    let q = q + 1
  end
  if run_length gt best_run
    let best_run = run_length
    let best_start = start
  end
  let start = start + 1
end
* with every phase good, start the window at the smallest delay
if best_run eq phases
  let j = 0
  repeat 16
    if delay[j] lt delay[best_start]
      let best_start = j
    end
    let j = j + 1
  end
end
let last = best_start + best_run - 1
let last = last - phases*floor(last/phases)
let centre_phase = best_start + floor((best_run - 1)/2)
let centre_phase = centre_phase - phases*floor(centre_phase/phases)

* LONG RUN AT THE WINDOW CENTRE
let words = 10
let td = centre_phase*ui/phases
alterparam tdclk = $&td
reset
let last_index = 0
let best_errors = 32*words
let reverse_errors = 0
let clock_delay = 0
tran 5p 12.3n
linearize v(vdd) v(clk2g) v(clk1g) i(vm) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
let half = 0.5*v(vdd)[0]
let last_index = length(v(vdd)) - 2
* first CLK2G rising edge after start_time, and its delay after the last data edge
let n = floor(start_time/step)
repeat 400
  let n = n + 1
  if n ge last_index
    break
  end
  let rising = (v(clk2g)[n] le half) and (v(clk2g)[n+1] gt half)
  if rising
    break
  end
end
let t_rise = (n + (half - v(clk2g)[n])/(v(clk2g)[n+1] - v(clk2g)[n]))*step
let clock_delay = t_rise - first_edge - ui*floor((t_rise - first_edge)/ui)
* each DOUT 150 ps and 950 ps after each CLK1G rising edge
let early = 0*vector(16*words)
let late = 0*vector(16*words)
let early_reverse = 0*vector(16*words)
let offset_early = floor(150p/step + 0.5)
let offset_late = floor(950p/step + 0.5)
let n = floor(start_time/step)
let m = 0
while m lt words
  repeat 400
    let n = n + 1
    if n ge last_index
      break
    end
    let rising = (v(clk1g)[n] le half) and (v(clk1g)[n+1] gt half)
    if rising
      break
    end
  end
  let n_early = min(n + offset_early, last_index)
  let n_late = min(n + offset_late, last_index)
  let b = 0
  foreach out 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let early[16*m + b] = v(dout$out)[n_early] gt half
    let late[16*m + b] = v(dout$out)[n_late] gt half
    let early_reverse[16*m + 15 - b] = early[16*m + b]
    let b = b + 1
  end
  let m = m + 1
end
* best alignment of the words on the pattern, in whole groups of four
let best_errors = 32*words
let reverse_errors = 32*words
let bits = 16*words
let g = 0
repeat 56
  if 4*g + bits gt length(pattern)
    break
  end
  let expected = pattern[4*g, 4*g + bits - 1]
  let found = bits*(mean(abs(early - expected)) + mean(abs(late - expected)))
  if found lt best_errors
    let best_errors = found
  end
  let found = bits*mean(abs(early_reverse - expected))
  if found lt reverse_errors
    let reverse_errors = found
  end
  let g = g + 1
end
set found_errors = "$&best_errors"
set found_reverse = "$&reverse_errors"
set found_delay = "$&clock_delay"

let demux_current = mean(i(vm)[floor(2n/step), floor(12n/step)])
set demux_current = "$&demux_current"
setplot const
let errors = $found_errors
let order_ok = 0
if (errors eq 0) and ($found_reverse gt 0)
  let order_ok = 1
end

* FIGURES
* The window bounds the data-to-clock delay, from a transition on D0 to D3 to the next
* CLK2G rising edge at the demux pins, over which every swept phase was error-free.
let bits_checked = words*16
let window_lo_ps = delay[best_start]*1e12
let window_hi_ps = delay[last]*1e12
let window_ps = (best_run - 1)*ui/phases*1e12
let centre_ps = delay[centre_phase]*1e12
let demux_ua = -1e6*$demux_current
echo "errors = $&errors"
echo "bits_checked = $&bits_checked"
echo "order_ok = $&order_ok"
echo "phases_ok = $&best_run"
echo "window_lo_ps = $&window_lo_ps"
echo "window_hi_ps = $&window_hi_ps"
echo "window_ps = $&window_ps"
echo "centre_ps = $&centre_ps"
echo "demux_ua = $&demux_ua"
.endc
.end
