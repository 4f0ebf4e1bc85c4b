power-up of the whole buffer, reset released 20 us after vdd is in range
.param vref=0.3 ramp_us=100
.param in_range = {ramp_us * 1u * 1.08 / vdd}
.param release = {in_range + 20u}
.param run_end = {release + 66u}

* supply ramp from zero through its wiring
vramp src 0 pwl(0 0 {ramp_us * 1u} {vdd})
rsup src vdd 1
vgnd vss 0 0

* clock runs from the start, reset through a kit buffer
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xclk clk clk_source vdd vss sg13g2_buf_1
vrst rst_source 0 pwl(0 0 {release} 0 {release + 2n} {vdd})
xrst rst_n rst_source vdd vss sg13g2_buf_1

* pd held low
vpd pd 0 0

.include harness.spice

* every node starts at zero, so the bias has to start by itself
.tran 10n {run_end} 0 100n uic

.control
set num_threads=1

save vdd out vref done rst_n vramp#branch
run

let last = length(time) - 1
let threshold = v(vdd)[last] / 2
let error = v(out) - v(vref)

* whole clock cycles from reset release to done; release falls less than a cycle before edge 1
meas tran release_at when v(rst_n)=$&threshold rise=1
meas tran done_at when v(done)=$&threshold rise=1
let cal_cycles = floor((done_at - release_at) / 1u)

* held level over the 5 us after done
let hold_from = done_at + 0.5u
let hold_to = done_at + 5.5u
meas tran held avg error from=$&hold_from to=$&hold_to
let offset_mv = held * 1e3
let error_mv = abs(held) * 1e3
print cal_cycles offset_mv error_mv
.endc
.end
