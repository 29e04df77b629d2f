# Fit set of INVx4_ASAP7_75t_R A to Y, rising output, at tt: fit_points of the parameter file that
# `aleff fit` wrote from the measurements of `make` at commit c977f9a. Columns: input slew (ps),
# load (fF), delay (ps), output slew (ps).
tau_ps = 2.0243706631242184
cin_ff = 2.2367252073470114
points = [
    [5.0, 0.72, 4.013896591736157, 3.6308924682919046],
    [5.0, 2.88, 6.409013247754965, 8.213609638051116],
    [5.0, 11.52, 15.3804693548798, 27.851920437696556],
    [5.0, 46.08, 50.67306503635924, 106.38124260135434],
    [20.0, 0.72, 7.222495840855046, 7.1432252231362945],
    [20.0, 2.88, 10.854397500196212, 10.886289760399295],
    [20.0, 11.52, 20.13972938932516, 28.529476343725687],
    [20.0, 46.08, 55.486769536968346, 106.39748286150468],
    [80.0, 0.72, 12.942294437552077, 15.288230316442938],
    [80.0, 2.88, 20.67658164704661, 23.004681691199497],
    [80.0, 11.52, 37.41964787022804, 40.74826832334898],
    [80.0, 46.08, 74.9641496168851, 110.32053183937153],
    [320.0, 0.72, 23.02153288784756, 34.30671602178954],
    [320.0, 2.88, 38.12596172333914, 50.30731668183017],
    [320.0, 11.52, 73.40296841459872, 86.28565276462287],
    [320.0, 46.08, 143.4951079947253, 160.3463538769656],
]
