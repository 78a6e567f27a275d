* Cd of both branches of the core at each value of the vector bank_list, read at 100 kHz

* KLU, which the transients use, puts the floating plates of unselected bits at other
* operating points after gmin stepping, which moves the steps by 0.02 points and takes ten
* times longer, so these operating points keep the sparse solver.
.options sparse
.csparam vdd_set={vdd}
Vdd vdd 0 {vdd}
Vpf pf 0 0
Vpfb pfb 0 {vdd}
Vpr pr 0 0
Vprb prb 0 {vdd}

* Cd is read at the branch node itself, held at mid-rail like at the crossing. At 100 kHz
* an off bank switch at ff and 85 C no longer shunts an unselected unit plate.
Vprobe_fall xdut.nf 0 dc {vdd/2} ac 1
Vprobe_rise xdut.nr 0 dc {vdd/2} ac 1
Vthreshold inn 0 {vdd/2}

Vbit0 bit0 0 0
Vbit1 bit1 0 0
Vbit2 bit2 0 0
Vbit3 bit3 0 0
Vbit4 bit4 0 0
Vbit5 bit5 0 0
Vbit6 bit6 0 0
Vbit7 bit7 0 0
Vbit8 bit8 0 0
Vbit9 bit9 0 0
Bb0 bank_drive0 0 V = V(vdd) * V(bit0)
Bb1 bank_drive1 0 V = V(vdd) * V(bit1)
Bb2 bank_drive2 0 V = V(vdd) * V(bit2)
Bb3 bank_drive3 0 V = V(vdd) * V(bit3)
Bb4 bank_drive4 0 V = V(vdd) * V(bit4)
Bb5 bank_drive5 0 V = V(vdd) * V(bit5)
Bb6 bank_drive6 0 V = V(vdd) * V(bit6)
Bb7 bank_drive7 0 V = V(vdd) * V(bit7)
Bb8 bank_drive8 0 V = V(vdd) * V(bit8)
Bb9 bank_drive9 0 V = V(vdd) * V(bit9)
Rb0 bank_drive0 b0 1k
Rb1 bank_drive1 b1 1k
Rb2 bank_drive2 b2 1k
Rb3 bank_drive3 b3 1k
Rb4 bank_drive4 b4 1k
Rb5 bank_drive5 b5 1k
Rb6 bank_drive6 b6 1k
Rb7 bank_drive7 b7 1k
Rb8 bank_drive8 b8 1k
Rb9 bank_drive9 b9 1k

Xdut vdd 0 pf pfb pr prb inp inn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 0 vdd core

* Every operating point is checked on the Rd strings, because the behavioural xhigh body
* turns negative above about 2 kV and admits a false solution.
.control
let count = length(bank_list)
let cd_fall = vector(count)
let cd_rise = vector(count)
let k = 0
while k < count
  let bank = bank_list[k]
  foreach bit 0 1 2 3 4 5 6 7 8 9
    let level = floor(bank / 2^$bit) - 2 * floor(bank / 2^($bit + 1))
    alter vbit$bit dc = $&level
  end

  alter vpf dc = $&vdd_set
  alter vpfb dc = 0
  alter vpr dc = 0
  alter vprb dc = $&vdd_set
  op
  if v(xdut.xbranches.fh0) > vdd_set + 0.2 | v(xdut.xbranches.fh0) < -0.2
    echo "error: false operating point on the falling Rd string"
    quit 2
  end
  destroy
  ac lin 1 100k 100k
  let cd_fall[k] = imag(-i(vprobe_fall)) / (2 * pi * 100k)
  destroy

  alter vpf dc = 0
  alter vpfb dc = $&vdd_set
  alter vpr dc = $&vdd_set
  alter vprb dc = 0
  op
  if v(xdut.xbranches.rh0) > vdd_set + 0.2 | v(xdut.xbranches.rh0) < -0.2
    echo "error: false operating point on the rising Rd string"
    quit 2
  end
  destroy
  ac lin 1 100k 100k
  let cd_rise[k] = imag(-i(vprobe_rise)) / (2 * pi * 100k)
  destroy
  let k = k + 1
end
.endc
