divider bench: rx_cml_to_cmos and rx_divider from a CML clock at 7.2 GHz and 2.2 GHz

* SUPPLIES AND BIAS
* Converter, divider and demux load have their own sources so that each current reads alone.
V1 VDD 0 {vdd}
VC VDDC 0 {vdd}
VD VDDD 0 {vdd}
I1 VDD IREF 20u
Xb IREF VBN VREF VDD 0 rx_bias

* CLOCK
* Ring phase at CML levels with 15 ps edges through 500 ohm a side. The period is
* swept in the control block, 7.2 GHz (ring maximum) then 2.2 GHz (ring minimum).
.param period=138.889p
VCP SCP 0 PWL(0 {vdd} 15p {vdd-0.3} {period/2} {vdd-0.3} {period/2+15p} {vdd} {period} {vdd}) r=0
VCN SCN 0 PWL(0 {vdd-0.3} 15p {vdd} {period/2} {vdd} {period/2+15p} {vdd-0.3} {period} {vdd-0.3}) r=0
RCP SCP CKP 500
RCN SCN CKN 500

* CONVERTER AND DIVIDER
Xc CKP CKN CK VBN VDDC 0 rx_cml_to_cmos
Xd CK CLK2G CLK1G WCLK VDDD 0 rx_divider

* LOADS
* CLK2G and CLK1G drive a real demux with its data held low, CLK1G and WCLK the logic.
Xm 0 0 0 0 CLK2G CLK1G DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD 0 rx_demux
CL1 CLK1G 0 5f
CLW WCLK 0 5f
* At -40 C the kit's devices leak so little that latch and stack nodes float, and the
* operating point turns to NaN. A 10 Gohm shunt on every node, 70 pA at most, cures it.
.options noinit rshunt=1e10
.tran 2p 7n

.control
let toggle_ok = 1
let start_time = 1n
foreach frequency 7.2e9 2.2e9
  let period = 1/$frequency
  alterparam period = $&period
  reset
  let last_index = 0
  if $frequency gt 5e9
    let step = 2p
    tran 2p 7n
  else
    let step = 4p
    tran 4p 13n
  end
  set time_step = "$&step"
  linearize v(vdd) v(ck) v(clk2g) v(clk1g) v(wclk) i(vc) i(vd)
  let half = 0.5*v(vdd)[0]
  let step = $time_step
  let last_index = length(v(vdd)) - 2
  let converter_current = mean(i(vc)[floor(1n/step), floor(5n/step)])
  let divider_current = mean(i(vd)[floor(1n/step), floor(5n/step)])
  set converter_current = "$&converter_current"
  set divider_current = "$&divider_current"
  * every period of the clock and of each output after start_time, against its ratio
  * times the clock period, so that a lost clock fails too
  let ratio = 1
  let worst = 0
  let average = 0*vector(4)
  let duty = 0
  let k = 0
  foreach out ck clk2g clk1g wclk
    let n = floor(start_time/step)
    let rises = 0
    let t_first = 0
    let t_last = 0
    let t_fall = 0
    repeat 4000
      let n = n + 1
      if n ge last_index
        break
      end
      let rising = (v($out)[n] le half) and (v($out)[n+1] gt half)
      let falling = (v($out)[n] gt half) and (v($out)[n+1] le half)
      if rising
        let t_edge = (n + (half - v($out)[n])/(v($out)[n+1] - v($out)[n]))*step
        if rises gt 0
          let error = abs((t_edge - t_last)/(ratio*period) - 1)
          let worst = max(worst, error)
        else
          let t_first = t_edge
        end
        let t_last = t_edge
        let rises = rises + 1
      end
      let first_fall = falling and (rises eq 1)
      if first_fall
        let t_fall = (n + (half - v($out)[n])/(v($out)[n+1] - v($out)[n]))*step
      end
    end
    if rises gt 2
      let average[k] = (t_last - t_first)/(rises - 1)
    else
      let worst = 1
    end
    if k eq 1
      let duty = (t_fall - t_first)/average[1]
    end
    let ratio = 2*ratio
    let k = k + 1
  end
  set worst_error = "$&worst"
  let clk2g_period = average[1]
  let clk1g_period = average[2]
  let wclk_period = average[3]
  set clk2g_period = "$&clk2g_period"
  set clk1g_period = "$&clk1g_period"
  set wclk_period = "$&wclk_period"
  set clk2g_duty = "$&duty"
  setplot const
  if $worst_error gt 0.01
    let toggle_ok = 0
  end
  echo "clock $frequency worst period error $worst_error"
  if $frequency gt 5e9
    let clk2g_ghz = 1e-9/$clk2g_period
    let clk1g_ghz = 1e-9/$clk1g_period
    let wclk_ghz = 1e-9/$wclk_period
    let duty_pct = 100*$clk2g_duty
    let converter_ua = -1e6*$converter_current
    let divider_ua = -1e6*$divider_current
  end
end

* FIGURES
echo "toggle_ok = $&toggle_ok"
echo "clk2g_ghz = $&clk2g_ghz"
echo "clk1g_ghz = $&clk1g_ghz"
echo "wclk_ghz = $&wclk_ghz"
echo "clk2g_duty_pct = $&duty_pct"
echo "converter_ua = $&converter_ua"
echo "divider_ua = $&divider_ua"
.endc
.end
