[IBIS Ver]      5.0
[File Name]     good.ibs
[File Rev]      1.0
[Date]          case for the checker tests
[Source]        Written by hand for the checker tests. The waveforms and ramps
                agree with the linear tables and the fixtures.
[Notes]         Every rule of the checker passes on this file.
[Disclaimer]    No warranty.

[Component]     case
[Manufacturer]  test
[Package]
| variable      typ       min       max
R_pkg           0         0         0
L_pkg           0         NA        NA
C_pkg           0         0         0
[Pin]  signal_name  model_name
1      pad          buffer
2      iovdd        POWER
3      iovss        GND

[Model]         buffer
Model_type      I/O
Enable          Active-High
Vinl = 1.0
Vinh = 2.0
| variable      typ       min       max
C_comp          2p        1.5p      NA

[Voltage Range]         3.3       3.0       3.6
[Temperature Range]     25        125       -40

[Pulldown]
| voltage       I(typ)    I(min)    I(max)
-3.6            -40m      -30m      -50m
0               0         0         0
3.3             30m       20m       40m
7.2             45m       35m       55m

[Pullup]
| voltage       I(typ)    I(min)    I(max)
-3.6            40m       30m       50m
0               0         0         0
3.3             -30m      -20m      -40m
7.2             -45m      -35m      -55m

[GND Clamp]
| voltage       I(typ)    I(min)    I(max)
-3.6            -100m     -80m      -120m
-600m           0         0         0
3.6             0         0         0

[POWER Clamp]
| voltage       I(typ)    I(min)    I(max)
-3.6            100m      80m       120m
-600m           0         0         0
0               0         0         0

[Ramp]
| variable      typ            min            max
dV/dt_r         618.75m/600p   418.605m/900p  815.094m/300p
dV/dt_f         618.75m/600p   418.605m/900p  NA
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time          V(typ)    V(min)    V(max)
0               0         0         0
500p            515.625m  232.558m  1.35849
1n              1.03125   465.116m  1.35849
1.5n            1.03125   697.674m  1.35849
2n              1.03125   697.674m  1.35849

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3.0
V_fixture_max = 3.6
| time          V(typ)    V(min)    V(max)
0               3.3       3.0       3.6
500p            2.78438   2.76744   2.24151
1n              2.26875   2.53488   2.24151
1.5n            2.26875   2.30233   2.24151
2n              2.26875   2.30233   2.24151

[End]
