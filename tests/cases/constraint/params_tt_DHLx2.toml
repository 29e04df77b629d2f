# Excerpt of build/params/tt.toml: the [[constraints]] entries of DHLx2_ASAP7_75t_R as
# `make constraints` wrote them on the tree of commit f9320ee, written by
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
worst_fit_ratio = 0.36747788655497526
worst_unseen_ratio = 0.37499999999999645
worst_table_ratio = 0.60102718734767
highest_rung = 0
runs = 402
fit_points = [[5.0, 5.0, 1.007080078125], [20.0, 5.0, -2.492919921875], [80.0, 5.0, -14.742919921875], [320.0, 5.0, -40.430419921875], [5.0, 20.0, 5.406834404158179], [20.0, 20.0, 2.03891852834491], [80.0, 20.0, -9.854118202752325], [320.0, 20.0, -35.422396644417475], [5.0, 80.0, 20.627308665567497], [20.0, 80.0, 17.03113192018901], [80.0, 80.0, 6.413636412065321], [320.0, 80.0, -19.030512168710064], [5.0, 320.0, 49.75504435063099], [20.0, 320.0, 46.352993075974496], [80.0, 320.0, 37.90487931047565], [320.0, 320.0, 15.054844855657535]]
unseen_points = [[28.0, 226.0, 36.01210848668356, 36.57460848668356, 35.45217669624674], [226.0, 28.0, -24.891812694561537, -24.141812694561544, -23.689758319866197], [14.0, 56.6, 13.231280218478368, 13.293780218478368, 13.037122079544927], [113.0, 113.0, 8.062066288426735, 7.937066288426713, 7.6690547091917844]]

[constraints.coefficients]
one = 0.6987199341831212
c = 0.6837803685767537
sqrt_p = -3.545196074046002
sqrt_pc = 0.04245260088754231
ln_p = 3.3746765385512476
ln_p_ln_c = -0.21800771946181444
c_ln_c = -0.09026922665074065

[[constraints]]
cell = "DHLx2_ASAP7_75t_R"
pin = "D"
related = "CLK"
timing_type = "hold_falling"
constrained_edge = "fall"
load_ff = 1.44
form = "seven_term"
worst_fit_ratio = 0.4088213919916086
worst_unseen_ratio = 0.40625000000000355
worst_table_ratio = 0.217222017419469
highest_rung = 0
runs = 402
fit_points = [[5.0, 5.0, -11.572265625], [20.0, 5.0, -15.072265625], [80.0, 5.0, -26.447265625], [320.0, 5.0, -50.384765625], [5.0, 20.0, -8.987911536794435], [20.0, 20.0, -12.341857857419274], [80.0, 20.0, -23.163569730901624], [320.0, 20.0, -46.42081271009901], [5.0, 80.0, -4.509825985588911], [20.0, 80.0, -7.818390010115269], [80.0, 80.0, -16.943044481135665], [320.0, 80.0, -38.06468330508966], [5.0, 320.0, 5.501173997147248], [20.0, 320.0, 2.003166675494576], [80.0, 320.0, -6.984852015154374], [320.0, 320.0, -24.925971050466856]]
unseen_points = [[28.0, 226.0, -2.7474559277481063, -1.9349559277480992, -2.3130118929091683], [226.0, 28.0, -37.3958797726177, -37.458379772617675, -37.05121807541852], [14.0, 56.6, -8.115778925344522, -7.9282789253445225, -8.00788470829349], [113.0, 113.0, -18.511883752216267, -18.511883752216267, -18.484984486064054]]

[constraints.coefficients]
one = -7.928848736649741
c = 0.22412036699010024
sqrt_p = -2.9366913572026125
sqrt_pc = 0.030026586662667647
ln_p = 1.318411178398949
ln_p_ln_c = 0.09243122976422968
c_ln_c = -0.030667641971072503

