bilrot vcm reference alone, its error against vdd/3 with the parked legs of one rotator
* The load is that of the vcm_alone bench at code 8 for one rotator, with the buffer's loop closed.
* Every leg runs between nodes that sit at vcm, so it carries no DC current, and the error is the
* block's own: the divider's ratio and the offset of the buffer's pair and mirror.
* A short power-up, not an operating point: at ss_cold about one mismatch sample in six reached its
* operating point only by gmin stepping, and a failed one would fall back to a transient unseen.
vsup vdd 0 pwl(0 0 2u {vdd})
ibias ibv 0 pwl(0 0 2u 10u)
xdut vcm vcm ibv vdd 0 bilrot_vcm

* parked I legs into the I nodes
xlip vcm i_p 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m=15
xlin vcm i_n 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m=15
xcip i_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 m=31
xcin i_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 m=31

* dummy legs into the summing nodes, then the selected Q legs into the Q nodes
xdp vcm s_p 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m=15
xdn vcm s_n 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m=15
xqp s_p q_p 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m=15
xqn s_n q_n 0 sky130_fd_pr__res_high_po w=1.41 l=96.49 m=15
xcqp q_p 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 m=31
xcqn q_n 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=38.76 m=31

.save v(vcm)
.tran 10n 20u uic
.meas tran vcm_settled avg v(vcm) from=18u to=20u
.meas tran vcm_error_mv param='1000*(vcm_settled-vdd/3)'
.end
