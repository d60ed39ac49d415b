# limits.tcl -- the limits tests/bench_ref.test holds the ref bench's numbers against.
# startup_us: spec/spec.tsv row `startup` (20 us). The others are this project's own checks
# that the hand analysis (itslope sizing) predicts what the bench measures:
#   i_pred_pct   : intended current at tt/27 against the sizing's I_br (the model's V_BE law
#                  and the pfet copies' r_DS are approximations: 5 %)
#   fom_pred_pts : I (single) or I*R (dual) against tt/27, per corner and temperature, bench
#                  against the sizing's circuit model, in percentage points (FET corners and
#                  supply are not in the model: 3 points)
#   i_total_A    : the reference with its output copies at 1.98 V (a tenth of the 50 uA row)
array set ::brt_lim {startup_us 20 i_pred_pct 5 fom_pred_pts 3 i_total_A 8e-6}
