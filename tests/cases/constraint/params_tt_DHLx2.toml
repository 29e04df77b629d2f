# Excerpt of build/params/tt.toml: the [[constraints]] entries of DHLx2_ASAP7_75t_R as
# `aleff constraints` wrote them at commit 93bf7cd, in its tt run over DHLx2, DLLx1, ICGx2 and
# SDFHx2, and as `make constraints` wrote them again, unchanged, at commit 6a4660e. The arcs are
# left out.

[[constraints]]
cell = "DHLx2_ASAP7_75t_R"
pin = "D"
related = "CLK"
timing_type = "setup_falling"
constrained_edge = "rise"
load_ff = 1.44
form = "seven_term"
worst_fit_ratio = 0.48280431192154083
worst_unseen_ratio = 0.46875000000000533
worst_table_ratio = 0.7149835669049196
highest_rung = 0
runs = 214
fit_points = [[5.0, 5.0, 3.607177734375], [20.0, 5.0, 7.107177734375], [80.0, 5.0, 19.982177734375], [320.0, 5.0, 48.705392020089285], [5.0, 20.0, -0.91749817636639], [20.0, 20.0, 2.331992975603896], [80.0, 20.0, 14.957647208784966], [320.0, 20.0, 43.7106276043876], [5.0, 80.0, -16.316328687245054], [20.0, 80.0, -12.805488322097592], [80.0, 80.0, -1.5376356507277125], [320.0, 80.0, 26.919809366813887], [5.0, 320.0, -45.261680535331806], [20.0, 320.0, -42.057997571666505], [80.0, 320.0, -33.447785432885496], [320.0, 320.0, -7.474684115182754]]
unseen_points = [[28.0, 226.0, -31.972707626618345, -32.472707626618345, -31.304382268818017], [226.0, 28.0, 32.15799861480255, 31.22049861480254, 30.728031480992712], [14.0, 56.6, -8.940776104677038, -9.128276104677031, -8.830817716149166], [113.0, 113.0, -2.838655710183673, -2.651155710183687, -2.38168231309597]]

[constraints.coefficients]
one = 4.4063067709329315
c = -0.6897842443892002
sqrt_p = 4.055606530099408
sqrt_pc = -0.044678124761277624
ln_p = -4.31255746753556
ln_p_ln_c = 0.1974357851336711
c_ln_c = 0.09135224155670617

[[constraints]]
cell = "DHLx2_ASAP7_75t_R"
pin = "D"
related = "CLK"
timing_type = "setup_falling"
constrained_edge = "fall"
load_ff = 1.44
form = "seven_term"
worst_fit_ratio = 1.0573158616269396
worst_unseen_ratio = 1.25
worst_table_ratio = 0.7986382504390317
highest_rung = 0
runs = 214
fit_points = [[5.0, 5.0, 18.71337890625], [20.0, 5.0, 22.21337890625], [80.0, 5.0, 34.83837890624999], [320.0, 5.0, 64.84730747767856], [5.0, 20.0, 15.440793117902324], [20.0, 20.0, 18.943081064134727], [80.0, 20.0, 31.341925133264496], [320.0, 20.0, 60.59638144818898], [5.0, 80.0, 14.184652817668804], [20.0, 80.0, 16.77229593999916], [80.0, 80.0, 24.971171660757], [320.0, 80.0, 51.37270455701889], [5.0, 320.0, 27.666874307053803], [20.0, 320.0, 27.89920393003314], [80.0, 320.0, 26.178535129742784], [320.0, 320.0, 37.895978725359434]]
unseen_points = [[28.0, 226.0, 23.16308118113225, 20.66308118113225, 21.565804680254185], [226.0, 28.0, 49.426028539576905, 49.1760285395769, 48.7759689739469], [14.0, 56.6, 15.304823338178757, 16.054823338178757, 16.31262134115469], [113.0, 113.0, 27.49746238908552, 27.684962389085506, 28.024207527102583]]

[constraints.coefficients]
one = 16.70597471720163
c = -0.2564959674027071
sqrt_p = 4.823190034835938
sqrt_pc = -0.178051074094258
ln_p = -5.231914050171545
ln_p_ln_c = 0.2689523607713485
c_ln_c = 0.051543511061897175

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
highest_rung = 1
runs = 204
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
highest_rung = 1
runs = 204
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
