cusp-receiver hysteresis at -40, 27 and 105 C, common mode 2.5 V
.param vdd=3.3 vccd=1.8 vcm=2.5
.include common.inc
.include receiver.inc
.include sweep.inc
.save v(ab) v(ro) v(vccd)

* the sweep times are those of sweep.inc
.control
foreach celsius -40 27 105
  option temp=$celsius
  tran 1n 9.5u
  let half = v(vccd)[0] / 2
  meas tran vrise find v(ab) when v(ro)=$&half td=1.5u rise=1
  meas tran vfall find v(ab) when v(ro)=$&half td=1.5u fall=1
  let hysteresis = (vrise - vfall) * 1e3
  echo $celsius $&hysteresis >> hysteresis.txt
end
.endc
.end
