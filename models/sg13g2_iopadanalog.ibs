[IBIS Ver]      5.0
[File Name]     sg13g2_iopadanalog.ibs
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
         The padres port is left open in every run, because the circuit that a
           chip connects to it is not known here. The secondary protection
           between pad and padres, a 2 um rppd resistor with two antenna diodes
           from padres to iovss and iovdd, then adds its diode current to the
           clamp currents past the rails. At tt, 3.3 V and 25 C that is -7.4 uA
           of the -11.13 mA at -1.2 V and 10.8 uA of the 27.54 mA at 4.5 V.
         A circuit that holds padres at a low impedance draws current through
           the resistor at every pad voltage and changes the clamp currents past
           the rails, which these tables do not hold. With padres grounded the
           pad current changes by 1.71 mA at 1 V, -2.05 mA at -1.2 V and 7.69 mA
           at 4.5 V at tt, 3.3 V and 25 C, with currents taken positive into the
           pad.
         Made by: inbisfit build sg13g2_IOPadAnalog
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadAnalog
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadanalog
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadanalog
Model_type      Terminator
| variable                    typ          min          max
C_comp                    270.63f     286.996f     258.417f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -80.3367m    -69.8585m     -94.807m
-1.175                  -10.4012m    -10.6847m    -11.9663m
-1.075                  -7.59865m    -8.30075m    -8.65993m
-975m                   -5.03128m    -6.05741m    -5.67555m
-900m                   -3.33245m    -4.49373m    -3.91845m
-825m                   -2.02557m    -3.05446m    -2.79924m
-725m                   -1.06874m    -1.45855m    -1.45211m
-675m                   -692.545u    -892.674u    -905.759u
-625m                    -398.97u    -526.523u    -502.744u
-550m                   -128.633u    -212.266u    -146.788u
-450m                   -10.1035u    -38.9643u    -6.86021u
0                       -80.1958p    -3.69484n    -500.778p
7.2                       1.3872n     6.67403n     302.975p

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     205.453m     205.561m     216.251m
-1.15                    23.8385m     31.9218m     22.7795m
-1.05                    16.6883m     24.9732m     15.2367m
-975m                    11.6654m     19.9177m     10.1366m
-925m                    8.61525m     16.6606m     7.36724m
-900m                    7.23328m     15.0654m     6.31066m
-825m                    4.01294m     10.4845m     4.20369m
-775m                    2.81256m     7.65192m     3.15593m
-700m                    1.69733m     3.94789m     1.89119m
-625m                    926.078u     1.62414m     981.021u
-550m                    415.745u       678.1u      400.11u
-450m                    79.2266u     201.338u     53.3165u
0                     1.10183e-23  5.70755e-22  2.65118e-24
7.2                             0            0            0

[End]
