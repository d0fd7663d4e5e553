* Trim range of the first OTA, unity-gain fixture
.include spice/trimcore.spice

.include benches/trim_fixture.spice

.control
set num_threads=1
save outp outn vcm
echo "trim_range: code 0 until 2 us, code 127 until 3 us"
tran 0.5n 3u

* average the offset over the last clock before each change
let vod = v(outp) - v(outn)
meas tran vos0 avg vod from=1.9u to=1.95u
meas tran vos127 avg vod from=2.9u to=2.95u
let cm_offset = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm0 avg cm_offset from=1.9u to=1.95u
meas tran cm127 avg cm_offset from=2.9u to=2.95u
let vos0_mv = 1000*vos0
let vos127_mv = 1000*vos127
* range: the lesser reach from zero offset towards either end code
let range_mv = min(vos127_mv, -vos0_mv)
* untrimmed offset: the centre of the span between the end codes, which the
* search must reach from either side (the offset near mid code for a linear ladder)
let untrimmed_mv = (vos0_mv + vos127_mv)/2
echo "output common mode error: $&cm0 V at code 0, $&cm127 V at code 127"
echo "vos0_mv = $&vos0_mv"
echo "vos127_mv = $&vos127_mv"
echo "range_mv = $&range_mv"
echo "untrimmed_mv = $&untrimmed_mv"

.endc
.end
