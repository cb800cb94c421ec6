jitter filter: the admittance of lf at vctrl, from which R, C1 and C2 are fitted
.include setup.spice

Vdd vdd 0 {vdd}
Vhold hold 0 0
Vt vctrl 0 {vc} ac 1
XL vctrl hold vdd vwlo vwhi vdd 0 lf

.control
set num_threads=1
ac dec 4 1e4 1e8
let yr = real(-i(vt))
let yi = imag(-i(vt))
let fr = real(frequency)
let n = length(fr)
let k = 0
while k < n
  let a = fr[k]
  let b = yr[k]
  let c = yi[k]
  echo "lf_point $&a $&b $&c"
  let k = k + 1
end
.endc
.end
