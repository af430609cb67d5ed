* Checks of the top benches. The deck runs the transient and composes sample_at,
* expect_bit, expect_hit0 to expect_hit3 and expect_counts, and sets light_at, the
* first boundary.

.control
let armed_at = light_at - 1n
let counted_from = light_at - 10n
set armed_at = "$&armed_at"
set counted_from = "$&counted_from"

* BIT AND HIT
* Every check that passes takes one off, so a check that cannot be made stays an error.
let errors = length(sample_at)*5 + 4 + 4
foreach node bit hit0 hit1 hit2 hit3
  let expected = expect_$node
  let index = 0
  while index < length(sample_at)
    let inside = (time ge sample_at[index] - 4n) * (time le sample_at[index] + 4n)
    let highest = vecmax(v($node) * inside)
    let lowest = vecmin(v($node) + 10 * (1 - inside))
    if expected[index] gt 0.5
      let errors = errors - (lowest ge 0.8)
    else
      let errors = errors - (highest le 0.4)
    end
    let index = index + 1
  end
end

* ARMED AT THE FIRST PHOTON
* A channel that is not armed when the light starts counts as one more error
meas tran vq_v find v(vq) at=$armed_at
meas tran vdd_v find v(vdd) at=$armed_at
meas tran rch_b_start0 find v(xdut.xchannel0.rch_b) at=$armed_at
meas tran qn_start0 find v(xdut.xchannel0.qn) at=$armed_at
let errors = errors - (rch_b_start0 gt (vq_v+vdd_v)/2) * (qn_start0 lt vdd_v/2)
meas tran rch_b_start1 find v(xdut.xchannel1.rch_b) at=$armed_at
meas tran qn_start1 find v(xdut.xchannel1.qn) at=$armed_at
let errors = errors - (rch_b_start1 gt (vq_v+vdd_v)/2) * (qn_start1 lt vdd_v/2)
meas tran rch_b_start2 find v(xdut.xchannel2.rch_b) at=$armed_at
meas tran qn_start2 find v(xdut.xchannel2.qn) at=$armed_at
let errors = errors - (rch_b_start2 gt (vq_v+vdd_v)/2) * (qn_start2 lt vdd_v/2)
meas tran rch_b_start3 find v(xdut.xchannel3.rch_b) at=$armed_at
meas tran qn_start3 find v(xdut.xchannel3.qn) at=$armed_at
let errors = errors - (rch_b_start3 gt (vq_v+vdd_v)/2) * (qn_start3 lt vdd_v/2)

* COUNTS
let channel = 0
foreach node dout0 dout1 dout2 dout3
  let above = v($node) gt 0.6
  let after = time gt counted_from
  let steps = (above[1,length(above)-1] - above[0,length(above)-2]) * after[1,length(after)-1]
  let counted = floor(mean(steps gt 0)*length(steps) + 0.5)
  let errors = errors + abs(counted - expect_counts[channel]) - 1
  let channel = channel + 1
end

* IDLE VDD CURRENT
* Four armed channels and the bias block, positive into the supply
let idle_from = light_at - 15n
set idle_from = "$&idle_from"
meas tran vdd_idle avg i(vdd) from=$idle_from to=$armed_at
let vdd_idle_ua = vdd_idle*1e6

meas tran first_photon when v(trig0)=0.5 rise=1 from=$counted_from
meas tran first_count when v(dout0)=0.6 rise=1 from=$counted_from
let detect_delay_ns = (first_count - first_photon)*1e9
print errors detect_delay_ns vdd_idle_ua
.endc
