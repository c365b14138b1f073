[IBIS Ver]      5.0
[File Name]     sg13g2_iopadin.ibs
[File Rev]      1.0
[Date]          2026-12-24
[Source] inbisfit 0.1.0 from ngspice-45 runs of ihp-sg13g2 [Unreleased] -
         2024-10-14, sg13g2_io.spi sha256 c2cfa1222680
[Notes]
         typ: tt, iovdd 3.3 V, vdd 1.2 V, 25 C.
         min: ss, iovdd 3 V, vdd 1.08 V, 125 C.
         max: ff, iovdd 3.6 V, vdd 1.32 V, -40 C.
         Every table comes from ngspice runs of the kit netlist at the condition
           of its own column.
         Every run includes a copy of the kit's diodes.lib with the transit time
           of darea and dperim set to 0, because ngspice-45 cannot finish a pad
           transient with the kit's 0.7 us.
         Package parasitics are not modelled yet and are zero.
         The clamps are the pad sweep, split at Vcc into the ground clamp below
           and the power clamp above.
         Vinl and Vinh are read at p2c, loaded with 10 fF, with the driver
           disabled, in DC sweeps of the pad up and down over its whole range in
           50 mV steps and then in 1 mV steps, on the points of a full 1 mV
           sweep, over the switching region that those show and 10 mV either
           side of it. Vinl is the pad voltage below which p2c stays under 10%
           of vdd, and Vinh the one above which it stays over 90%. [Model Spec]
           gives them for each column.
         Made by: inbisfit build sg13g2_IOPadIn
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadIn
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadin
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadin
Model_type      Input
Vinl = 588.044m
Vinh = 589.69m
| variable                    typ          min          max
C_comp                   120.791f     128.037f     115.511f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Model Spec]
| variable                    typ          min          max
Vinl                     588.044m     560.006m       612.8m
Vinh                      589.69m     561.345m     614.789m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -1.04598m    -1.09397m    -1.01776m
-1.15                   -130.973u    -180.066u    -100.536u
-1.025                  -85.8582u    -134.501u    -55.8631u
-925m                    -52.391u    -99.6514u    -24.4709u
-850m                    -30.163u    -74.9939u    -7.36151u
-800m                   -17.7699u    -59.4609u    -1.78935u
-750m                    -8.4495u    -44.9703u    -237.954n
-675m                   -1.49652u    -26.0184u    -6.92001n
-625m                   -302.058n    -15.9837u    -645.515p
-575m                   -49.8536n    -8.56385u    -96.2209p
-525m                    -7.6358n    -3.83016u    -47.0004p
-450m                   -472.968p    -774.528n    -40.5083p
0                       -29.6998p    -28.0313p       -32.4p
7.2                      1.38562n     6.40986n     302.883p

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     1.28706m     1.34296m     1.25473m
-1.15                    156.303u     214.457u     120.202u
-1.025                   100.785u     158.359u     65.2448u
-925m                     59.864u     115.711u     27.0744u
-875m                    41.4685u     95.3961u     12.4238u
-850m                    33.0509u      85.577u       7.088u
-800m                     18.401u     66.7745u     1.38203u
-750m                    7.79431u     49.3679u     153.523n
-700m                    2.21318u     33.8086u     14.0799n
-650m                    431.941n     20.7037u     1.44789n
-575m                    27.6368n     7.18009u     255.761p
-525m                    4.66921n     2.67133u      202.46p
-450m                    813.491p     421.112n     165.341p
0                     8.36551e-24  2.59269e-23  2.63664e-24
7.2                             0            0            0

[End]
