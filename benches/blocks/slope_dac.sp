* slope DAC against its v2i references, FB held by a source
* Scratch stand-ins: VFILT (the kit pnp gives 1.2% over 18.4 V_T ln 8 at 27 C) and
* VFLAT from sources through 100 kohm, the OTA
* bias from an ideal 1 uA each, FB held at a fixed voltage as the loop would.
.param vfilt=1.0015 vfb=0.32
vin vin 0 {vdd}
vpt vpt_src 0 {vfilt}
rpt vpt_src vfilt 100k
vfl vfl_src 0 {vref*170/252}
rfl vfl_src vflat 100k
vfb fb_src 0 {vfb}
vfbm fb_src fb 0
iref1 vin ib1 1u
iref2 vin ib2 1u
xv vin 0 vfilt ib1 pgv pcv v2i
xf vin 0 vflat ib2 pgf pcf v2i_flat
xd vin 0 fb fb_src pgv pcv pgf pcf s3 s2 s1 s0 neg slope_dac
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
vneg neg 0 0

* unit resistor in the same run
xru ru 0 0 sky130_fd_pr__res_high_po w=1 l=14
vru ru 0 1

.control
set num_threads=1
op
let ru = -1/i(vru)
let iup = v(xv.x)/(89*ru)/3
let iuf = v(xf.x)/(72*ru)/3
if iup < 0.3e-6
  echo state: v2i current too low
  quit 1
end
set iupv = "$&iup"
set iufv = "$&iuf"
echo iu_ptat_na = $&iup
let flat_to_ptat = iuf/iup
print flat_to_ptat

* gain of the sinks and the zero of the reversed slope, over FB and codes
set worst_gain = 0
set worst_zero = 0
foreach vfbv 0.17 0.32 0.47
  alter vfb dc = $vfbv
  foreach negv 0 1.8
    alter vneg dc = $negv
    foreach code 1 2 4 8 15
      let b3 = floor($code/8)
      let b2 = floor($code/4) - 2*b3
      let b1 = floor($code/2) - 2*floor($code/4)
      let b0 = $code - 2*floor($code/2)
      alter vs3 dc = b3*1.8
      alter vs2 dc = b2*1.8
      alter vs1 dc = b1*1.8
      alter vs0 dc = b0*1.8
      op
      let idac = i(vfbm)
      if $negv = 0
        let err = 100*abs(idac/($code*$iupv) - 1)
        if err > $worst_gain
          set worst_gain = "$&err"
        end
      else
        let err = 100*abs(idac/($code*$iupv))
        if err > $worst_zero
          set worst_zero = "$&err"
        end
      end
      echo fb $vfbv neg $negv code $code idac $&idac rd $&v(xd.rd) ng $&v(xd.ng) atail $&v(xd.atail) ad1 $&v(xd.ad1) yrp $&v(xd.yrp)
    end
  end
end
echo dac_gain_err_pct = $worst_gain
echo neg_zero_err_pct = $worst_zero
.endc
.end
