power-down state of the buffer from an operating point
.include ../circuits/buffer.spice
.param vref=0.3 cload=50p latch=0 sources=0
.csparam step_sources={sources}

* buffer supply, and the logic's own for the cells that hold its pins
vsup vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vgnd vss 0 0

* level through the receiver's source impedance
vlevel level 0 {vref}
rsrc level vref 20k
cpin vref vss 10p

* the logic's pins as it holds them after done: code 32, half low, loop closed, strobe low
xbuffer vdd vss vref out code5 lo lo lo lo lo lo hi lo lo decision pd buffer
xtiehi hi vdd_logic vss sg13g2_tiehi
xtielo lo vdd_logic vss sg13g2_tielo
xcode5 code5 hi vdd_logic vss sg13g2_buf_1
vpd pd_source 0 {vdd}
xpd pd pd_source vdd_logic vss sg13g2_buf_1
xlogic_in decision_seen decision vdd_logic vss sg13g2_inv_1
cl out vss {cload}

* the comparator's latch started each way
.nodeset v(xbuffer.latched)={latch * vdd} v(xbuffer.xcomp.decision_b)={(1 - latch) * vdd}

.control
set num_threads=1

* latch started low, with the sources at full value and gmin stepped
op
let pd_current_ua = -1e6 * i(vsup)
set first_current = "$&pd_current_ua"
set pd_level = "$&v(out)"
set decision_level = "$&v(xbuffer.latched)"

* kit-cell inputs left between 10% and 90% of vdd
set inputs = ( pd xbuffer.pd_n code5 xbuffer.trim5 xbuffer.trim4 xbuffer.trim3 xbuffer.trim2 xbuffer.trim1 )
set inputs = ( $inputs xbuffer.trim0 xbuffer.trim_half xbuffer.strobe_gate xbuffer.latched xbuffer.fb_gate )
set inputs = ( $inputs xbuffer.xnov.fb_on xbuffer.xnov.ref_on xbuffer.xnov.fb_slow xbuffer.xnov.fb_delayed )
set inputs = ( $inputs xbuffer.xnov.fb_delayed_b xbuffer.xcomp.strobe_b xbuffer.xcomp.out_p xbuffer.xcomp.out_n )
set inputs = ( $inputs xbuffer.xcomp.set_b xbuffer.xcomp.reset_b xbuffer.xcomp.decision_b decision )
set inputs = ( $inputs xbuffer.xbias.pd_slow xbuffer.xbias.kick_n )
let low = 0.1 * v(vdd)
let high = 0.9 * v(vdd)
let midrail = 0
foreach node $inputs
  let level = v($node)
  if (level gt low) and (level lt high)
    echo "midrail kit-cell input $node at $&level V"
    let midrail = midrail + 1
  end
end
set first_midrail = "$&midrail"

* latch started high
* gmin stepping, which ngspice falls back to on this circuit, drops the nodesets; with sources=1
* the second point is reached by stepping the sources instead, where a latch without a defined
* state stops on its symmetric point
alterparam latch = 1
reset
if step_sources > 0
  option gminsteps=0 itl1=5000
end
op
let low = 0.1 * v(vdd)
let high = 0.9 * v(vdd)
let midrail = $first_midrail
foreach node $inputs
  let level = v($node)
  if (level gt low) and (level lt high)
    echo "midrail kit-cell input $node at $&level V, latch started high"
    let midrail = midrail + 1
  end
end

let latch_delta_na = 1e3 * abs(-1e6 * i(vsup) - $first_current)
let pd_current_ua = $first_current
let pd_level_mv = 1e3 * $pd_level
let midrail_inputs = midrail
let decision_level = $decision_level
print pd_current_ua pd_level_mv latch_delta_na midrail_inputs decision_level
.endc
.end
