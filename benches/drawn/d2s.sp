d2s: duty of ck at 1.2 times the ring's top, into four buf_16 with 0.5 pF each, gate open

* differential sine with the ring's levels behind 200 ohm, as divck's second part
VSP tp 0 sin({(vhi+vlo)/2} {(vhi-vlo)/2} {ftest} 0 0 0)
VSN tn 0 sin({(vhi+vlo)/2} {(vhi-vlo)/2} {ftest} 0 0 180)
RSP tp ckp 200
RSN tn ckn 200

VDD vdd 0 {vdd}
XD ckp ckn vdd vdd ck ckd vdd 0 d2s
XB0 out0 ck vdd 0 sg13g2_buf_16
XB1 out1 ck vdd 0 sg13g2_buf_16
XB2 out2 ck vdd 0 sg13g2_buf_16
XB3 out3 ck vdd 0 sg13g2_buf_16
CL0 out0 0 0.5p
CL1 out1 0 0.5p
CL2 out2 0 0.5p
CL3 out3 0 0.5p
* the divider's clock input, as the wire load that the schematic gave ckd
CD ckd 0 5f
* the test frequency in GHz, read by the control block
VFT nft 0 {ftest*1e-9}
RFT nft 0 1meg

.control
set num_threads=1
* 160 test cycles at 50 steps a cycle; duty over the last 100 whole cycles
let ftest = 0
op
let ftest = v(nft)*1e9
setplot const
let ncyc = 160
let nset = 60
let tstp = 1/(50*ftest)
let tsto = ncyc/ftest
tran $&tstp $&tsto
let tm = time
let vh = v(vdd)[0]/2
let n = length(tm)
let tset = nset/ftest
let s = v(ck) - vh
let sa = s[0,n-2]
let sb = s[1,n-1]
let ta = tm[0,n-2]
let tb = tm[1,n-1]
let up = (sa lt 0)*(sb ge 0)*(tb gt tset)
let dn = (sa ge 0)*(sb lt 0)*(tb gt tset)
let den = (sb - sa) + ((sb - sa) eq 0)
let tc = tb - sb*(tb - ta)/den
* window from the first rise after tset to the last rise
let tfirst = vecmin(tc*up + (1 - up)*1)
let tlast = vecmax(tc*up)
let inw = (tc ge tfirst)*(tc le tlast)
let nrise = mean(up*inw)*(n - 1)
let nfall = mean(dn*inw)*(n - 1)
let high = (mean(tc*dn*inw) - mean(tc*up*inw*(tc lt tlast)))*(n - 1)
let duty = 0
if nrise gt 10
  let duty = 100*high/(tlast - tfirst)
end
let cycles = nrise - 1
let spc = (n - 1)/(ftest*tsto)
* ckd's duty over the same window, for reference
let s = v(ckd) - vh
let sa = s[0,n-2]
let sb = s[1,n-1]
let upd = (sa lt 0)*(sb ge 0)*(tb gt tset)
let dnd = (sa ge 0)*(sb lt 0)*(tb gt tset)
let den = (sb - sa) + ((sb - sa) eq 0)
let tcd = tb - sb*(tb - ta)/den
let td0 = vecmin(tcd*upd + (1 - upd)*1)
let td1 = vecmax(tcd*upd)
let inwd = (tcd ge td0)*(tcd le td1)
let highd = (mean(tcd*dnd*inwd) - mean(tcd*upd*inwd*(tcd lt td1)))*(n - 1)
let ckd_duty = 100*highd/(td1 - td0 + 1e-15)
let ftest_mhz = ftest/1e6
echo "ftest_mhz = $&ftest_mhz"
echo "cycles = $&cycles"
echo "steps_per_cycle = $&spc"
echo "ckd_duty_pct = $&ckd_duty"
echo "duty_pct = $&duty"
.endc
.end
