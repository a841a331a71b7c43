CDAC weights from the top plate, both sides

* ARRAYS
xcdacp top_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bp15 bp16 bp1 0 cdac
xcdacn top_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 bn15 bn16 bn1 0 cdac

* TOP-PLATE BIAS
* A 1 Tohm path gives the floating top plates a DC level; its 2.8 s time constant is far beyond the 36 ns run.
rbias_p top_p 0 1e12
rbias_n top_n 0 1e12

* BOTTOM-PLATE STEPS
* Group g moves from 0 to vref at (2g+2) ns on both sides, every other group is held.
* botc switches with bot1 in a conversion, so it shares bot1's source here and its weight.
.param tedge = 100p
vp0 bp0 0 pwl(0 0 2n 0 {2n+tedge} {vref})
vp1 bp1 0 pwl(0 0 4n 0 {4n+tedge} {vref})
vp2 bp2 0 pwl(0 0 6n 0 {6n+tedge} {vref})
vp3 bp3 0 pwl(0 0 8n 0 {8n+tedge} {vref})
vp4 bp4 0 pwl(0 0 10n 0 {10n+tedge} {vref})
vp5 bp5 0 pwl(0 0 12n 0 {12n+tedge} {vref})
vp6 bp6 0 pwl(0 0 14n 0 {14n+tedge} {vref})
vp7 bp7 0 pwl(0 0 16n 0 {16n+tedge} {vref})
vp8 bp8 0 pwl(0 0 18n 0 {18n+tedge} {vref})
vp9 bp9 0 pwl(0 0 20n 0 {20n+tedge} {vref})
vp10 bp10 0 pwl(0 0 22n 0 {22n+tedge} {vref})
vp11 bp11 0 pwl(0 0 24n 0 {24n+tedge} {vref})
vp12 bp12 0 pwl(0 0 26n 0 {26n+tedge} {vref})
vp13 bp13 0 pwl(0 0 28n 0 {28n+tedge} {vref})
vp14 bp14 0 pwl(0 0 30n 0 {30n+tedge} {vref})
vp15 bp15 0 pwl(0 0 32n 0 {32n+tedge} {vref})
vp16 bp16 0 pwl(0 0 34n 0 {34n+tedge} {vref})
vn0 bn0 0 pwl(0 0 2n 0 {2n+tedge} {vref})
vn1 bn1 0 pwl(0 0 4n 0 {4n+tedge} {vref})
vn2 bn2 0 pwl(0 0 6n 0 {6n+tedge} {vref})
vn3 bn3 0 pwl(0 0 8n 0 {8n+tedge} {vref})
vn4 bn4 0 pwl(0 0 10n 0 {10n+tedge} {vref})
vn5 bn5 0 pwl(0 0 12n 0 {12n+tedge} {vref})
vn6 bn6 0 pwl(0 0 14n 0 {14n+tedge} {vref})
vn7 bn7 0 pwl(0 0 16n 0 {16n+tedge} {vref})
vn8 bn8 0 pwl(0 0 18n 0 {18n+tedge} {vref})
vn9 bn9 0 pwl(0 0 20n 0 {20n+tedge} {vref})
vn10 bn10 0 pwl(0 0 22n 0 {22n+tedge} {vref})
vn11 bn11 0 pwl(0 0 24n 0 {24n+tedge} {vref})
vn12 bn12 0 pwl(0 0 26n 0 {26n+tedge} {vref})
vn13 bn13 0 pwl(0 0 28n 0 {28n+tedge} {vref})
vn14 bn14 0 pwl(0 0 30n 0 {30n+tedge} {vref})
vn15 bn15 0 pwl(0 0 32n 0 {32n+tedge} {vref})
vn16 bn16 0 pwl(0 0 34n 0 {34n+tedge} {vref})

.control
set num_threads=1
option method=gear reltol=1e-6 vntol=1e-9
save v(top_p) v(top_n) v(bp0)
tran 50p 36n

* WEIGHTS IN LSB
* Resample on a 50 ps grid so the levels can be read by index, because meas would print every level as a figure.
* One LSB is vref/512 on one top plate, the size of one ideal unit step.
linearize v(top_p) v(top_n) v(bp0)
let lsb = v(bp0)[700]/512
let group = 0
while group < 17
  let before = 40*(group + 1) - 1
  let after = 40*(group + 1) + 30
  let weight_p = (v(top_p)[after] - v(top_p)[before])/lsb
  let weight_n = (v(top_n)[after] - v(top_n)[before])/lsb
  echo "weight_p$&group = $&weight_p"
  echo "weight_n$&group = $&weight_n"
  let group = group + 1
end
.endc

.end
