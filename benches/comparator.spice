comparator resolution, kickback and idle current
.param vref=0.3 cload=1p delta=0.2m search=0 probe=0
.options method=gear reltol=1e-4 rshunt=1e12

* supplies, comparator on its own source
vdd vdd 0 {vdd}
vcomp vdd_comp 0 {vdd}

* vref through the pin filter
vref vref_src 0 {vref}
xr_ref vref_src inn 0 rppd w=0.5u l=39u b=0
xc_ref inn 0 cap_cmim w=82u l=82u

* amplifier output stand-in, steps between -delta and +delta
vbase base 0 {vref}
vstep step base pwl(0 {-delta*(1-search)+probe} 3.5u {-delta*(1-search)+probe} 3.51u {delta*(1-search)+probe} 8.5u {delta*(1-search)+probe} 8.51u {-delta*(1-search)+probe})
xr_out step inp 0 rppd w=0.5u l=1.9u b=0
xc_out inp 0 cap_cmim w={sqrt(cload/1.5e-3)} l={sqrt(cload/1.5e-3)}

* strobe from a kit buffer, high 1 us in every 5 us
vclk clk 0 pulse(0 {vdd} 1u 100p 100p 1u 5u)
xstrobe strobe clk vdd 0 sg13g2_buf_1

xdut vdd_comp 0 strobe inp inn decision 0 comparator
xload sampled decision vdd 0 sg13g2_buf_1

.control
set num_threads=1

* the breakpoints of the strobe's edges set the step where the latch regenerates; a 5 ns ceiling
* reads the same decisions as 0.25 ns at an eighth of the cost
tran 1n 12.5u 0 5n

meas tran neg_first find v(decision) at=1.99u
meas tran pos_before find v(decision) at=6.99u
meas tran pos_after find v(decision) at=7.2u
meas tran neg_before find v(decision) at=11.99u
meas tran neg_after find v(decision) at=12.2u
meas tran supply find v(vdd) at=5u
meas tran idle_current avg i(vcomp) from=3.5u to=5.5u
meas tran gate_max max v(xdut.gate_n) from=5.9u to=7.5u
meas tran gate_min min v(xdut.gate_n) from=5.9u to=7.5u
meas tran inp_max max v(inp) from=5.9u to=7.5u
meas tran inp_min min v(inp) from=5.9u to=7.5u

let half = supply/2
let resolve_pos = (pos_before gt half) * (pos_after gt half)
let resolve_neg = (neg_before lt half) * (neg_after lt half) * (neg_first lt half)
let decision_pos_mv = 500*(pos_before + pos_after - abs(pos_before - pos_after))
let decision_neg_mv = 500*(neg_before + neg_after + abs(neg_before - neg_after))
let idle_na = -1e9*idle_current
let kick_gate_mv = 1000*(gate_max - gate_min)
let kick_inp_mv = 1000*(inp_max - inp_min)
print resolve_pos resolve_neg decision_pos_mv decision_neg_mv idle_na kick_gate_mv kick_inp_mv

* offset by binary search, one strobe a step
set threshold = $&half
setplot const
let low = -20m
let high = 20m
let step_index = 0
alterparam search=1
while step_index lt 11
  let middle = (low + high)/2
  alterparam probe = $&middle
  reset
  tran 1n 2u 0 5n
  let decided = v(decision)[length(v(decision)) - 1]
  set decided_level = $&decided
  setplot const
  if $decided_level gt $threshold
    let high = middle
  else
    let low = middle
  end
  let step_index = step_index + 1
end
let offset_mv = 1000*(low + high)/2
print offset_mv
.endc
.end
