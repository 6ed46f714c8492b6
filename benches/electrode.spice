* Electrode returned to the VCM pin, sensed by Vel: E_low by default, E_high is rs=50k rp=450k cp=330p
.param rs=10k rp=90k cp=1.5n
Vel elec electrode_a 0
Rs electrode_a electrode_b {rs}
Rp electrode_b vcm {rp}
Cp electrode_b vcm {cp}
