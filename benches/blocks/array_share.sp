* Top-plate capacitance of jj_array
.include spice/array.spice

Vsup VDDA 0 {vdd}
VSS VSS 0 0
VRT VRT 0 0.27
VRB VRB 0 0.10
VMID VMID 0 0.185
COUTP OUTP VSS 1n
COUTN OUTN VSS 1n

* every switch off
Xarr VRT VRB OUTP OUTN
+ 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ 0 VDDA 0 VDDA 0 VDDA 0 VDDA
+ VDDA VSS jj_array

* test source, AC hold and bias per top
* Each top sits at the mid level through 1 Mohm, far below the off switches' leakage resistance, and every
* top but the one under test is held at AC ground by its 1 nF.
It_m1_a_p 0 xarr.t_m1_a_p DC 0 AC 0
Ct_m1_a_p xarr.t_m1_a_p 0 1n
Rt_m1_a_p xarr.t_m1_a_p VMID 1meg
It_m1_a_n 0 xarr.t_m1_a_n DC 0 AC 0
Ct_m1_a_n xarr.t_m1_a_n 0 1n
Rt_m1_a_n xarr.t_m1_a_n VMID 1meg
It_m1_b_p 0 xarr.t_m1_b_p DC 0 AC 0
Ct_m1_b_p xarr.t_m1_b_p 0 1n
Rt_m1_b_p xarr.t_m1_b_p VMID 1meg
It_m1_b_n 0 xarr.t_m1_b_n DC 0 AC 0
Ct_m1_b_n xarr.t_m1_b_n 0 1n
Rt_m1_b_n xarr.t_m1_b_n VMID 1meg
It_0_a_p 0 xarr.t_0_a_p DC 0 AC 0
Ct_0_a_p xarr.t_0_a_p 0 1n
Rt_0_a_p xarr.t_0_a_p VMID 1meg
It_0_a_n 0 xarr.t_0_a_n DC 0 AC 0
Ct_0_a_n xarr.t_0_a_n 0 1n
Rt_0_a_n xarr.t_0_a_n VMID 1meg
It_0_b_p 0 xarr.t_0_b_p DC 0 AC 0
Ct_0_b_p xarr.t_0_b_p 0 1n
Rt_0_b_p xarr.t_0_b_p VMID 1meg
It_0_b_n 0 xarr.t_0_b_n DC 0 AC 0
Ct_0_b_n xarr.t_0_b_n 0 1n
Rt_0_b_n xarr.t_0_b_n VMID 1meg
It_1_a_p 0 xarr.t_1_a_p DC 0 AC 0
Ct_1_a_p xarr.t_1_a_p 0 1n
Rt_1_a_p xarr.t_1_a_p VMID 1meg
It_1_a_n 0 xarr.t_1_a_n DC 0 AC 0
Ct_1_a_n xarr.t_1_a_n 0 1n
Rt_1_a_n xarr.t_1_a_n VMID 1meg
It_1_b_p 0 xarr.t_1_b_p DC 0 AC 0
Ct_1_b_p xarr.t_1_b_p 0 1n
Rt_1_b_p xarr.t_1_b_p VMID 1meg
It_1_b_n 0 xarr.t_1_b_n DC 0 AC 0
Ct_1_b_n xarr.t_1_b_n 0 1n
Rt_1_b_n xarr.t_1_b_n VMID 1meg
It_2_a_p 0 xarr.t_2_a_p DC 0 AC 0
Ct_2_a_p xarr.t_2_a_p 0 1n
Rt_2_a_p xarr.t_2_a_p VMID 1meg
It_2_a_n 0 xarr.t_2_a_n DC 0 AC 0
Ct_2_a_n xarr.t_2_a_n 0 1n
Rt_2_a_n xarr.t_2_a_n VMID 1meg
It_2_b_p 0 xarr.t_2_b_p DC 0 AC 0
Ct_2_b_p xarr.t_2_b_p 0 1n
Rt_2_b_p xarr.t_2_b_p VMID 1meg
It_2_b_n 0 xarr.t_2_b_n DC 0 AC 0
Ct_2_b_n xarr.t_2_b_n 0 1n
Rt_2_b_n xarr.t_2_b_n VMID 1meg
It_3_a_p 0 xarr.t_3_a_p DC 0 AC 0
Ct_3_a_p xarr.t_3_a_p 0 1n
Rt_3_a_p xarr.t_3_a_p VMID 1meg
It_3_a_n 0 xarr.t_3_a_n DC 0 AC 0
Ct_3_a_n xarr.t_3_a_n 0 1n
Rt_3_a_n xarr.t_3_a_n VMID 1meg
It_3_b_p 0 xarr.t_3_b_p DC 0 AC 0
Ct_3_b_p xarr.t_3_b_p 0 1n
Rt_3_b_p xarr.t_3_b_p VMID 1meg
It_3_b_n 0 xarr.t_3_b_n DC 0 AC 0
Ct_3_b_n xarr.t_3_b_n 0 1n
Rt_3_b_n xarr.t_3_b_n VMID 1meg
It_4_a_p 0 xarr.t_4_a_p DC 0 AC 0
Ct_4_a_p xarr.t_4_a_p 0 1n
Rt_4_a_p xarr.t_4_a_p VMID 1meg
It_4_a_n 0 xarr.t_4_a_n DC 0 AC 0
Ct_4_a_n xarr.t_4_a_n 0 1n
Rt_4_a_n xarr.t_4_a_n VMID 1meg
It_4_b_p 0 xarr.t_4_b_p DC 0 AC 0
Ct_4_b_p xarr.t_4_b_p 0 1n
Rt_4_b_p xarr.t_4_b_p VMID 1meg
It_4_b_n 0 xarr.t_4_b_n DC 0 AC 0
Ct_4_b_n xarr.t_4_b_n 0 1n
Rt_4_b_n xarr.t_4_b_n VMID 1meg
It_5_a_p 0 xarr.t_5_a_p DC 0 AC 0
Ct_5_a_p xarr.t_5_a_p 0 1n
Rt_5_a_p xarr.t_5_a_p VMID 1meg
It_5_a_n 0 xarr.t_5_a_n DC 0 AC 0
Ct_5_a_n xarr.t_5_a_n 0 1n
Rt_5_a_n xarr.t_5_a_n VMID 1meg
It_5_b_p 0 xarr.t_5_b_p DC 0 AC 0
Ct_5_b_p xarr.t_5_b_p 0 1n
Rt_5_b_p xarr.t_5_b_p VMID 1meg
It_5_b_n 0 xarr.t_5_b_n DC 0 AC 0
Ct_5_b_n xarr.t_5_b_n 0 1n
Rt_5_b_n xarr.t_5_b_n VMID 1meg
It_6_a_p 0 xarr.t_6_a_p DC 0 AC 0
Ct_6_a_p xarr.t_6_a_p 0 1n
Rt_6_a_p xarr.t_6_a_p VMID 1meg
It_6_a_n 0 xarr.t_6_a_n DC 0 AC 0
Ct_6_a_n xarr.t_6_a_n 0 1n
Rt_6_a_n xarr.t_6_a_n VMID 1meg
It_6_b_p 0 xarr.t_6_b_p DC 0 AC 0
Ct_6_b_p xarr.t_6_b_p 0 1n
Rt_6_b_p xarr.t_6_b_p VMID 1meg
It_6_b_n 0 xarr.t_6_b_n DC 0 AC 0
Ct_6_b_n xarr.t_6_b_n 0 1n
Rt_6_b_n xarr.t_6_b_n VMID 1meg
It_7_a_p 0 xarr.t_7_a_p DC 0 AC 0
Ct_7_a_p xarr.t_7_a_p 0 1n
Rt_7_a_p xarr.t_7_a_p VMID 1meg
It_7_a_n 0 xarr.t_7_a_n DC 0 AC 0
Ct_7_a_n xarr.t_7_a_n 0 1n
Rt_7_a_n xarr.t_7_a_n VMID 1meg
It_7_b_p 0 xarr.t_7_b_p DC 0 AC 0
Ct_7_b_p xarr.t_7_b_p 0 1n
Rt_7_b_p xarr.t_7_b_p VMID 1meg
It_7_b_n 0 xarr.t_7_b_n DC 0 AC 0
Ct_7_b_n xarr.t_7_b_n 0 1n
Rt_7_b_n xarr.t_7_b_n VMID 1meg

.control
set num_threads=1
set spread = 0
set abmax = 0

* each top alone, C = Im(1/V) / w
foreach side p n
  set lo_a = 1e6
  set hi_a = 0
  set lo_b = 1e6
  set hi_b = 0
  foreach stage m1 0 1 2 3 4 5 6 7
    foreach path a b
      alter @it_{$stage}_{$path}_{$side}[acmag] = 1
      alter @ct_{$stage}_{$path}_{$side}[capacitance] = 1e-21
      ac lin 1 100meg 100meg
      let c = 1e15*abs(imag(1/v(xarr.t_{$stage}_{$path}_{$side})))/(2*pi*100e6)
      echo topcap_{$stage}_{$path}_{$side}_ff = $&c
      set c_{$path} = "$&c"
      alter @it_{$stage}_{$path}_{$side}[acmag] = 0
      alter @ct_{$stage}_{$path}_{$side}[capacitance] = 1e-9
    end
    let d = abs($c_a - $c_b)
    if d > $abmax
      set abmax = "$&d"
    end
    if $c_a < $lo_a
      set lo_a = $c_a
    end
    if $c_a > $hi_a
      set hi_a = $c_a
    end
    if $c_b < $lo_b
      set lo_b = $c_b
    end
    if $c_b > $hi_b
      set hi_b = $c_b
    end
  end
  let d = $hi_a - $lo_a
  if d > $spread
    set spread = "$&d"
  end
  let d = $hi_b - $lo_b
  if d > $spread
    set spread = "$&d"
  end
end

echo topcap_ff = $c_a
echo topcap_spread_ff = $spread
echo topcap_ab_ff = $abmax
.endc
.end
