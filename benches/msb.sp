* untrimmed MSB cell errors against the reference code, DC

.include build/xschem/lsb_legs.spice

* SUPPLIES AND REFERENCES
* SUM and DUM sit at VCM through zero-volt meters, so each DC point reads
* the summed current straight.
vref_src vref_src 0 {vref}
rref vref_src vref 20
cref vref 0 100p
vcm_src vcm 0 {vcm}
vsum vcm sum 0
vdum vcm dum 0

* LOGIC LEVELS
* Trims at 10000 (bit 4 steers to sw), half step off.
vhi hi_src 0 {vdd}
rhi hi_src hi 50
vlo lo 0 0
vrefp refp_src 0 {vdd}
rrefp refp_src refp 50
vrefn refn_src 0 0
rrefn refn_src refn 50
vp0 p0_src 0 0
rp0 p0_src p0 50
vn0 n0_src 0 {vdd}
rn0 n0_src n0 50
vp1 p1_src 0 0
rp1 p1_src p1 50
vn1 n1_src 0 {vdd}
rn1 n1_src n1 50
vp2 p2_src 0 0
rp2 p2_src p2 50
vn2 n2_src 0 {vdd}
rn2 n2_src n2 50
vp3 p3_src 0 0
rp3 p3_src p3 50
vn3 n3_src 0 {vdd}
rn3 n3_src n3 50
vp4 p4_src 0 0
rp4 p4_src p4 50
vn4 n4_src 0 {vdd}
rn4 n4_src n4 50
vp5 p5_src 0 0
rp5 p5_src p5 50
vn5 n5_src 0 {vdd}
rn5 n5_src n5 50
vp6 p6_src 0 0
rp6 p6_src p6 50
vn6 n6_src 0 {vdd}
rn6 n6_src n6 50
vp7 p7_src 0 0
rp7 p7_src p7 50
vn7 n7_src 0 {vdd}
rn7 n7_src n7 50
vp8 p8_src 0 0
rp8 p8_src p8 50
vn8 n8_src 0 {vdd}
rn8 n8_src n8 50
vp9 p9_src 0 0
rp9 p9_src p9 50
vn9 n9_src 0 {vdd}
rn9 n9_src n9 50
vp10 p10_src 0 0
rp10 p10_src p10 50
vn10 n10_src 0 {vdd}
rn10 n10_src n10 50
vp11 p11_src 0 0
rp11 p11_src p11 50
vn11 n11_src 0 {vdd}
rn11 n11_src n11 50
vp12 p12_src 0 0
rp12 p12_src p12 50
vn12 n12_src 0 {vdd}
rn12 n12_src n12 50
vp13 p13_src 0 0
rp13 p13_src p13 50
vn13 n13_src 0 {vdd}
rn13 n13_src n13 50
vp14 p14_src 0 0
rp14 p14_src p14 50
vn14 n14_src 0 {vdd}
rn14 n14_src n14 50

* ARRAY AND THE LSB LEGS
xmsb vref sum dum p14 p13 p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 n14 n13 n12 n11 n10 n9 n8 n7 n6
+ n5 n4 n3 n2 n1 n0 hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo
+ lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo
+ hi lo lo lo lo hi lo lo lo lo hi lo lo lo lo lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi
+ hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo
+ hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi 0 msb_array
xlsb vref sum dum refp refp refp refp refp refp refn refn refn refn refn refn refp refn 0 lsb_legs

.control
save i(vsum) v(hi)
op
set first = $curplot
let reference = abs(i(vsum))
let unit = reference / 64
let on = v(hi)
let error = vector(15)

* each cell alone in place of the reference code
alter vrefp dc = 0
alter vrefn dc = $&on
let k = 0
while k < 15
  alter @vp{$&k}[dc] = $&on
  alter @vn{$&k}[dc] = 0
  op
  set last = $curplot
  let value = (abs(i(vsum)) - {$first}.reference) / {$first}.unit
  setplot $first
  let error[k] = {$last}.value
  destroy $last
  alter @vp{$&k}[dc] = 0
  alter @vn{$&k}[dc] = $&on
  let k = k + 1
end

let worst = vecmax(abs(error))
let spread = vecmax(error) - vecmin(error)
let reference_ua = reference * 1e6
echo "cell errors in LSB, cell 0 to 14: $&error"
echo "cell_error_lsb = $&worst"
echo "cell_spread_lsb = $&spread"
echo "reference_ua = $&reference_ua"
.endc
.end
