* Array capacitance for the model

Vsup VDDA 0 {vdd}
VSS VSS 0 0
VRT VRT 0 0.27
VRB VRB 0 0.10
VMID VMID 0 0.185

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

* test source, AC hold and bias per node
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
It_outp 0 outp DC 0 AC 0
Ct_outp outp 0 1n
Rt_outp outp VMID 1meg
It_outn 0 outn DC 0 AC 0
Ct_outn outn 0 1n
Rt_outn outn VMID 1meg

.control
set num_threads=1
foreach level 0.10 0.185 0.27
  alter vmid dc = $level
  echo level = $level
  foreach node m1_a_p m1_a_n m1_b_p m1_b_n 0_a_p 0_a_n 0_b_p 0_b_n 1_a_p 1_a_n 1_b_p 1_b_n 2_a_p 2_a_n 2_b_p 2_b_n 3_a_p 3_a_n 3_b_p 3_b_n 4_a_p 4_a_n 4_b_p 4_b_n 5_a_p 5_a_n 5_b_p 5_b_n 6_a_p 6_a_n 6_b_p 6_b_n 7_a_p 7_a_n 7_b_p 7_b_n
    alter @it_{$node}[acmag] = 1
    alter @ct_{$node}[capacitance] = 1e-21
    ac lin 1 100meg 100meg
    let c = 1e15*abs(imag(1/v(xarr.t_{$node})))/(2*pi*100e6)
    echo cap_ff $level $node = $&c
    alter @it_{$node}[acmag] = 0
    alter @ct_{$node}[capacitance] = 1e-9
  end
  foreach node outp outn
    alter @it_{$node}[acmag] = 1
    alter @ct_{$node}[capacitance] = 1e-21
    ac lin 1 100meg 100meg
    let c = 1e15*abs(imag(1/v({$node})))/(2*pi*100e6)
    echo cap_ff $level $node = $&c
    alter @it_{$node}[acmag] = 0
    alter @ct_{$node}[capacitance] = 1e-9
  end
end
.endc
.end
