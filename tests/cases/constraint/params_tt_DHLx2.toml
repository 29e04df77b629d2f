# Excerpt of build/params/tt.toml: the [[constraints]] entries of DHLx2_ASAP7_75t_R as
# `make constraints` wrote them on the tree of commit 1990c8e, written by
# scripts/constraint_excerpt. The arcs are left out.

[[constraints]]
cell = "DHLx2_ASAP7_75t_R"
pin = "D"
related = "CLK"
timing_type = "setup_falling"
constrained_edge = "rise"
load_ff = 1.44
form = "seven_term"
worst_fit_ratio = 0.5497118757081552
worst_unseen_ratio = 0.5
worst_table_ratio = 0.7451842310699792
highest_rung = 0
runs = 412
fit_points = [[5.0, 5.0, 3.826904296875], [20.0, 5.0, 7.451904296875], [80.0, 5.0, 20.389404296874996], [320.0, 5.0, 49.045654296875], [5.0, 20.0, -0.7475178894325634], [20.0, 20.0, 2.6274499107887586], [80.0, 20.0, 15.314991310504215], [320.0, 20.0, 44.06517990920793], [5.0, 80.0, -16.20231483178896], [20.0, 80.0, -12.688245152048436], [80.0, 80.0, -1.3191949218337315], [320.0, 80.0, 27.23800554232197], [5.0, 320.0, -45.23268628731435], [20.0, 320.0, -42.04595628172907], [80.0, 320.0, -33.57712773155737], [320.0, 320.0, -7.3362985592033]]
unseen_points = [[28.0, 226.0, -31.985797730106015, -32.423297730105986, -31.255923936021127], [226.0, 28.0, 32.53629073229086, 31.53629073229086, 31.0459222701509], [14.0, 56.6, -8.689942704632315, -8.939942704632319, -8.642053069780744], [113.0, 113.0, -2.586564024727714, -2.4615640247277213, -2.191622194133748]]

[constraints.coefficients]
one = 4.556767677462233
c = -0.689279170120238
sqrt_p = 4.050888320019789
sqrt_pc = -0.04360804372289232
ln_p = -4.225012523504354
ln_p_ln_c = 0.17979564149533245
c_ln_c = 0.09114943159547638

[[constraints]]
cell = "DHLx2_ASAP7_75t_R"
pin = "D"
related = "CLK"
timing_type = "setup_falling"
constrained_edge = "fall"
load_ff = 1.44
form = "seven_term"
worst_fit_ratio = 1.1021405228058327
worst_unseen_ratio = 1.21875
worst_table_ratio = 0.7719887229103968
highest_rung = 0
runs = 412
fit_points = [[5.0, 5.0, 18.8232421875], [20.0, 5.0, 22.3857421875], [80.0, 5.0, 35.0107421875], [320.0, 5.0, 64.85002790178572], [5.0, 20.0, 15.538694466060022], [20.0, 20.0, 19.1100430269123], [80.0, 20.0, 31.500452020102273], [320.0, 20.0, 60.591481877967595], [5.0, 80.0, 14.492195240845742], [20.0, 80.0, 17.08639866671591], [80.0, 80.0, 25.164608168055683], [320.0, 80.0, 51.33569947071224], [5.0, 320.0, 28.54723051516008], [20.0, 320.0, 28.67601775638431], [80.0, 320.0, 26.610347864804595], [320.0, 320.0, 37.99121303278301]]
unseen_points = [[28.0, 226.0, 23.66801832519682, 21.23051832519682, 22.124040879376025], [226.0, 28.0, 49.50010955313136, 49.18760955313134, 48.79610157817291], [14.0, 56.6, 15.56093166078973, 16.310931660789738, 16.567342055724463], [113.0, 113.0, 27.63060182639715, 27.880601826397154, 28.223372046181325]]

[constraints.coefficients]
one = 16.68267008305361
c = -0.24587740644839273
sqrt_p = 4.807136091164261
sqrt_pc = -0.18000121707124583
ln_p = -5.1277845259711095
ln_p_ln_c = 0.2519043986685572
c_ln_c = 0.050230879752442684

[[constraints]]
cell = "DHLx2_ASAP7_75t_R"
pin = "D"
related = "CLK"
timing_type = "hold_falling"
constrained_edge = "rise"
load_ff = 1.44
form = "seven_term"
worst_fit_ratio = 0.3859806187858359
worst_unseen_ratio = 0.4374999999999982
worst_table_ratio = 0.6648099059388013
highest_rung = 0
runs = 404
fit_points = [[5.0, 5.0, 0.677490234375], [20.0, 5.0, -2.822509765625], [80.0, 5.0, -15.322509765625], [320.0, 5.0, -41.03679547991071], [5.0, 20.0, 5.124196376661576], [20.0, 20.0, 1.6467659103192185], [80.0, 20.0, -10.3554663472406], [320.0, 20.0, -36.03230218723533], [5.0, 80.0, 20.407318371051268], [20.0, 80.0, 16.701627035143705], [80.0, 80.0, 6.037521969718108], [320.0, 80.0, -19.603092842012728], [5.0, 320.0, 49.77913083899551], [20.0, 320.0, 46.34646341020695], [80.0, 320.0, 37.945047748988486], [320.0, 320.0, 14.82974440089592]]
unseen_points = [[28.0, 226.0, 35.93719461837871, 36.43719461837874, 35.325029770627324], [226.0, 28.0, -25.57117080646297, -24.696170806462973, -24.241550994585367], [14.0, 56.6, 12.911905390962096, 12.974405390962097, 12.720723557326156], [113.0, 113.0, 7.735492670597893, 7.547992670597893, 7.285823473322834]]

[constraints.coefficients]
one = 0.5009930841313526
c = 0.6803454638155404
sqrt_p = -3.554351966928796
sqrt_pc = 0.041961734931861845
ln_p = 3.308116395840141
ln_p_ln_c = -0.2066360485227105
c_ln_c = -0.08950150472024225

[[constraints]]
cell = "DHLx2_ASAP7_75t_R"
pin = "D"
related = "CLK"
timing_type = "hold_falling"
constrained_edge = "fall"
load_ff = 1.44
form = "seven_term"
worst_fit_ratio = 0.4190304102386797
worst_unseen_ratio = 0.40624999999999645
worst_table_ratio = 0.22360858801085337
highest_rung = 0
runs = 404
fit_points = [[5.0, 5.0, -11.7919921875], [20.0, 5.0, -15.3544921875], [80.0, 5.0, -26.6669921875], [320.0, 5.0, -50.475027901785715], [5.0, 20.0, -9.190550627812597], [20.0, 20.0, -12.64193929790899], [80.0, 20.0, -23.43658243635649], [320.0, 20.0, -46.48023451150617], [5.0, 80.0, -4.943345004493269], [20.0, 80.0, -8.289556265665105], [80.0, 80.0, -17.283389745890755], [320.0, 80.0, -38.16056299399671], [5.0, 320.0, 4.7201808487227055], [20.0, 320.0, 1.2432392184636996], [80.0, 320.0, -7.594062490374057], [320.0, 320.0, -25.00252516927507]]
unseen_points = [[28.0, 226.0, -3.404082205171015, -2.5915822051710222, -2.9568650291493084], [226.0, 28.0, -37.54164757186409, -37.60414757186408, -37.20058275246298], [14.0, 56.6, -8.514869084429675, -8.327369084429675, -8.400737293533627], [113.0, 113.0, -18.810367835451785, -18.872867835451785, -18.844863499231536]]

[constraints.coefficients]
one = -8.00565705729962
c = 0.2157760040827566
sqrt_p = -2.910152467744772
sqrt_pc = 0.032563265955463445
ln_p = 1.2259524468292569
ln_p_ln_c = 0.09052748448844684
c_ln_c = -0.02960133853781213

