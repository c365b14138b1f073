[IBIS Ver]      5.0
[File Name]     terminator.ibs
[File Rev]      1.0
[Date]          case for the checker tests
[Source]        Written by hand for the checker tests of a Terminator model.
[Notes]         Every rule of the checker passes on this file.
[Disclaimer]    No warranty.

[Component]     case
[Manufacturer]  test
[Package]
| variable      typ       min       max
R_pkg           0         0         0
L_pkg           0         0         0
C_pkg           0         0         0
[Pin]  signal_name  model_name
1      pad          terminator
2      iovdd        POWER
3      iovss        GND

[Model]         terminator
Model_type      Terminator
| variable      typ       min       max
C_comp          270f      290f      260f

[Voltage Range]         3.3       3.0       3.6
[Temperature Range]     25        125       -40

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

[End]
