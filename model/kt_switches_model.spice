* kt_switches_model: the mode switches and the auto-zeroed slicer of kt_switches as a small model
* Each switch is a conductance that turns on smoothly with its control, so the
* calibration runs need no transistors here. cal opens the loop (S_pd and S_fb
* off, S_park and S_short on), az holds the plate at vref and x at the slicer's
* trip point, and the plate follows out once az falls. cmp is the slicer chain
* as one smooth step on x, high when out is above vref.
* The plate is held at vref + model_slicer_shift + v(ktc_noise) in auto-zero, so cmp trips where
* out crosses that level, as the transistors' comparison point and one kT/C draw of Cs put it.
* Every deck that holds this model drives the global node ktc_noise.
.global ktc_noise
.subckt kt_switches_model vdd vss cal az pd inn vref fb out cmp
bcal cal_on vss v = 0.5 * (1 + tanh((v(cal, vss) - v(vdd, vss) / 2) / 0.05))
baz az_on vss v = 0.5 * (1 + tanh((v(az, vss) - v(vdd, vss) / 2) / 0.05))

* mode switches, about 1 kOhm on
gpd pd inn cur = 'v(pd, inn) * (1m * (1 - v(cal_on)) + 1p)'
gfb fb inn cur = 'v(fb, inn) * (1m * (1 - v(cal_on)) + 1p)'
gpark pd vref cur = 'v(pd, vref) * (1m * v(cal_on) + 1p)'
gshort inn vref cur = 'v(inn, vref) * (1m * v(cal_on) + 1p)'

* slicer: plate on out with cal and not az, else on its auto-zero level
bplate_level plate_level vss v = 'v(vref, vss) + {model_slicer_shift} + v(ktc_noise, vss)'
gslice out plate cur = 'v(out, plate) * (100u * v(cal_on) * (1 - v(az_on)) + 1p)'
gplate plate_level plate cur = 'v(plate_level, plate) * (100u * (1 - v(cal_on) * (1 - v(az_on))) + 1p)'
cs x plate 1p
cplate plate vss 30f
cx x vss 5f

* x held at the trip point during az, and at vss outside calibration
vtrip trip vss 0.5
gaz x trip cur = 'v(x, trip) * (10u * v(az_on) * v(cal_on) + 1p)'
gpark_x x vss cur = 'v(x, vss) * (10u * (1 - v(cal_on)) + 1p)'
bcmp cmp vss v = 'v(vdd, vss) * 0.5 * (1 + tanh((v(x, trip)) / 2m))'
.ends kt_switches_model
