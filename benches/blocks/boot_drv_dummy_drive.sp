boot_drv_dummy gate drive against input
.include cells/boot_drv_dummy.sp

.param tclock=100n tedge=0.2n

* supplies and phases, ramped from zero so that the operating point is defined
vavdd avdd 0 pwl(0 0 10n {vdd})
vph ph 0 pulse(0 {vdd} {tclock} {tedge} {tedge} {tclock/2-tedge} {tclock})
vphb phb avdd pulse(0 {-vdd} {tclock} {tedge} {tedge} {tclock/2-tedge} {tclock})

* input held at 1.15 V for five start-up periods, then a ramp to 2.15 V over 20 periods
vref ref 0 pwl(0 0 10n 1.15 {5.5*tclock-1n} 1.15 {25.5*tclock-1n} 2.15)

* dummy switch of the sampler as the load
xload ref gate ref 0 sg13_hv_nmos w=10u l=0.45u ng=2

xdut avdd 0 ph phb gate ref boot_drv_dummy

.options method=gear reltol=1e-4
.control
save v(gate) v(ref) v(ph)
tran 0.1n 2560n
let drive = v(gate) - v(ref)
wrdata drive.dat v(ref) drive

* drive 1 ns before each falling edge of PH, from the sixth period on
linearize drive
let step = 0.1n
let period = 5
let worst = 10
while period le 25
  let sample = drive[floor(((period + 0.5)*100n - 1n)/step + 0.5)]
  if sample lt worst
    let worst = sample
  end
  if period eq 5
    let drive_first_v = sample
  end
  if period eq 25
    let drive_last_v = sample
  end
  let period = period + 1
end
let drive_min_v = worst
print drive_first_v drive_last_v drive_min_v
.endc
.end
