bilrot vcm reference alone, buffer loop with the parked legs of one and of two rotators
* At code 8 every I leg of each rotator parks on vcm, and every dummy leg of its I DAC runs from
* vcm into a summing node, which reaches the Q node through the Q DAC's fifteen selected legs.
* Per side that is 15 unit legs a rotator into the I node and 15 + 15 in series into the Q node,
* each node at its largest trimmed capacitance (31 units of the network's, 1.36 Cnom) to vss.
* The loop opens between the buffer output and the gate of its feedback device.
.param rotators=2
vsup vdd 0 dc {vdd}
ibias ibv 0 dc 10u
xdut vcm vcm_fb ibv vdd 0 bilrot_vcm

* parked I legs into the I nodes
xlip vcm i_p 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m={15*rotators}
xlin vcm i_n 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m={15*rotators}
xcip i_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 m=31
xcin i_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 m=31
* dummy legs into the summing nodes, then the selected Q legs into the Q nodes
xdp vcm s_p 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m={15*rotators}
xdn vcm s_n 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m={15*rotators}
xqp s_p q_p 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m={15*rotators}
xqn s_n q_n 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m={15*rotators}
xcqp q_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 m=31
xcqn q_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 m=31

* injection, switched by the loop lines
.param loop_voltage=1 loop_current=0
vinj vcm_fb vcm dc 0 ac {loop_voltage}
iinj 0 vcm_fb dc 0 ac {loop_current}

.control
set num_threads=1
set loop_quiet = ( )
set loop_sweep = ( dec 40 1k 1g )
set loop_fwd = "v(vcm_fb)"
set loop_ret = "v(vcm)"
set loop_iret = "i(vinj)"

* one rotator's load, then two
foreach count 1 2
  alterparam rotators=$count
  .include loop_gain.ctl
  print crossover_hz
  destroy all
end
.endc
.end
