# written by avert size -bits 8 -fine 3 -coarse 5 -iunit 20n -dnl 0.5 -sigma 3 -data data/sky130
# Unit source 0.790/44.925 um (3 x 14.975), gm/ID 12.60 to 14.83, sigma_u 1.087 % by the fit.
# Thesis rule sigma_u 1.847 %, yield rule 1.115 %; units and resistors 1554.7 um^2.
# Noise figures are the hand estimate at tt and full scale, with the bias mirror's VB line behind 10 pF and a 1 pF load.
# Bias at tt: VB 636.41 mV, R_B 5.8177 MOhm, I_REF 199.94 nA, V_CAS 0.8027 V, VB capacitor 10.002 pF; area 3459 um^2.
block trim8
bits 8
fine 3
i_unit 2e-08
vdd 1.8
span 0.6
src_w 0.79
src_l 44.925
src_stack 3
src_gmid 14.544
cas_w 1.0
cas_l 4.0
sw_w 0.42
sw_l 0.5
res_w 0.69
res_l 37.33
r1 117648.0
v_cas 0.8
bias_m 10
rb_w 0.35
rb_l 112.81
rb_top 6
rb_cas 1
cvb_w 9.285
cvb_l 20
cvb_m 8
sigma_u {tt 0.01085 ss 0.01065 ff 0.01103 ss_hot 0.00947}
sigma_r {tt 0.00913 ss 0.00913 ff 0.00913 ss_hot 0.00913}
carry_sigma_lsb {tt 0.10928 ss 0.10788 ff 0.11055 ss_hot 0.09976}
noise_unit_uv 177.8
noise_bias_uv 122.7
noise_res_uv 58.4
noise_uv 223.8
