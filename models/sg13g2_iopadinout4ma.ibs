[IBIS Ver]      5.0
[File Name]     sg13g2_iopadinout4ma.ibs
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
         Waveform time 0 lies 0.5 ns before the 50% point of a 100 ps ramp on
           c2p.
         Package parasitics are not modelled yet and are zero.
         The clamps are the sweep with c2p_en low, split at Vcc into the ground
           clamp below and the power clamp above. The pulldown and pullup are
           the low and high sweeps less it, point by point from -1.2 V to Vcc +
           1.2 V, before the tables are extended.
         Vinl and Vinh are read at p2c, loaded with 10 fF, with the driver
           disabled, in DC sweeps of the pad up and down over its whole range in
           50 mV steps and then in 1 mV steps, on the points of a full 1 mV
           sweep, over the switching region that those show and 10 mV either
           side of it. Vinl is the pad voltage below which p2c stays under 10%
           of vdd, and Vinh the one above which it stays over 90%. [Model Spec]
           gives them for each column.
         C_comp is the mean of the low, high and disabled states. In fF, for
           typ, min and max:
         low: 145.9, 153.9, 140.3.
         high: 174.7, 183.5, 169.1.
         disabled: 137.2, 145.3, 131.2.
         Made by: inbisfit build sg13g2_IOPadInOut4mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadInOut4mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadinout4ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadinout4ma
Model_type      I/O
Enable          Active-High
Vinl = 588.044m
Vinh = 589.69m
| variable                    typ          min          max
C_comp                   152.567f       160.9f     146.834f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Model Spec]
| variable                    typ          min          max
Vinl                     588.044m     560.006m       612.8m
Vinh                      589.69m     561.345m     614.789m

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -7.74234m     -5.6692m    -9.85538m
-1.175                  -4.09765m    -2.73634m    -5.55839m
-1.05                    -3.8889m    -2.57281m    -5.30823m
-950m                    -3.6891m    -2.42178m     -5.0624m
-825m                   -3.39299m    -2.20515m    -4.69092m
-725m                   -3.11637m    -2.00897m    -4.34396m
-650m                    -2.8789m    -1.84738m    -4.02763m
-600m                   -2.70118m    -1.73147m    -3.78722m
-550m                   -2.50911m     -1.6069m    -3.52652m
-450m                    -2.0904m    -1.33543m    -2.95121m
-325m                   -1.52973m    -970.038u    -2.17281m
-200m                   -947.019u    -595.219u    -1.35392m
0                       -38.3039f -1.40591e-20    -41.6922f
100m                      460.89u     284.333u     668.208u
200m                     898.916u     551.673u     1.30994m
275m                     1.20715m     738.198u     1.76266m
350m                     1.49502m     911.263u     2.18914m
425m                     1.76089m     1.07014m     2.58525m
500m                     2.00397m     1.21463m      2.9494m
575m                     2.22426m     1.34494m     3.28117m
675m                     2.48371m     1.49764m     3.67423m
750m                     2.65411m     1.59747m     3.93388m
850m                     2.85194m     1.71294m     4.23697m
925m                     2.98046m      1.7877m     4.43489m
1.025                    3.12861m     1.87365m     4.66412m
1.125                    3.25441m     1.94646m      4.8597m
1.225                    3.36007m     2.00751m     5.02471m
1.35                     3.46961m     2.07075m     5.19645m
1.475                     3.5589m     2.12231m      5.3369m
1.675                    3.66975m     2.18646m      5.5117m
1.875                    3.75199m     2.23432m     5.64145m
2.1                      3.82108m     2.27486m     5.75015m
2.375                    3.88304m     2.31169m     5.84696m
2.65                     3.92887m     2.33941m     5.91774m
2.975                    3.96985m     2.36473m        5.98m
4.1                      4.08047m     2.43917m     6.13452m
4.375                    4.12551m     2.46576m     6.19083m
4.625                      4.178m     2.49022m     6.26635m
7.2                      4.73755m     2.74222m     7.43712m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                      10.472m     5.85118m     15.2147m
-1.175                   4.26885m     2.47597m     6.22302m
-1.05                    3.93701m     2.29386m     5.74185m
-950m                    3.65463m     2.13586m     5.33367m
-850m                    3.35996m     1.96611m     4.90499m
-750m                    3.04505m     1.78902m     4.42086m
-650m                    2.68733m     1.60356m     3.87959m
-550m                    2.29159m      1.3914m     3.29188m
-425m                    1.75854m     1.08945m     2.51538m
-225m                    897.356u     565.342u     1.28241m
-125m                    488.499u     308.162u     698.581u
0                        404.645f -1.94479e-18     87.0747f
125m                    -462.356u    -293.266u    -662.911u
225m                    -813.465u    -516.364u    -1.16806m
325m                    -1.14557m    -727.064u    -1.64842m
425m                    -1.45764m    -924.116u    -2.10314m
525m                    -1.74806m    -1.10604m    -2.53038m
625m                    -2.01551m    -1.27171m    -2.92848m
700m                     -2.2005m    -1.38495m    -3.20719m
800m                     -2.4262m    -1.52121m    -3.55179m
900m                     -2.6283m     -1.6411m    -3.86552m
1                       -2.80769m    -1.74558m    -4.14899m
1.1                     -2.96577m    -1.83591m    -4.40339m
1.2                     -3.10422m    -1.91355m    -4.63034m
1.3                     -3.22492m    -1.98002m    -4.83179m
1.425                   -3.35377m    -2.04965m    -5.05104m
1.675                   -3.55162m     -2.1538m    -5.39742m
1.975                   -3.71261m    -2.23599m    -5.68906m
2.3                     -3.82672m    -2.29324m    -5.90145m
2.675                   -3.91214m    -2.33565m    -6.06252m
3.15                    -3.98029m     -2.3695m    -6.19161m
4.175                   -4.05813m    -2.40913m    -6.33695m
7.2                      -4.2026m    -2.49421m    -6.57188m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -8.97505m    -7.97042m    -10.3967m
-1.15                   -1.08641m    -1.16989m    -1.20232m
-1.025                  -705.735u    -837.061u    -761.517u
-950m                   -498.027u    -649.565u    -530.563u
-875m                   -317.352u    -474.498u     -360.31u
-800m                    -188.26u    -314.818u    -248.257u
-700m                    -89.925u    -143.774u    -116.148u
-625m                   -40.1689u    -67.0376u     -50.275u
-550m                    -12.881u    -26.5138u    -14.6789u
-450m                   -1.01078u    -4.59351u    -686.057n
0                       -34.7494p    -394.712p    -79.2378p
7.2                      1.38561n     6.43708n     302.893p

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     21.7036m     21.7647m     22.7544m
-1.15                    2.52453m     3.38519m     2.38613m
-1.05                    1.76927m     2.64976m      1.5919m
-975m                    1.23835m     2.11479m     1.05429m
-925m                    915.403u      1.7702m     761.091u
-900m                    768.724u     1.60145m     648.343u
-825m                    424.073u     1.11687m     423.451u
-775m                    292.508u     817.276u     316.027u
-700m                    171.724u     425.217u     189.131u
-625m                    92.7661u     176.183u     98.1027u
-550m                    41.5845u     71.8692u     40.0112u
-450m                    7.92339u     20.5128u      5.3318u
0                     8.56907e-24  8.04433e-23  2.63825e-24
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              119.24m/154.528p 70.5729m/235.909p 186.58m/115.739p
dV/dt_f              119.493m/130.752p 70.7431m/207.635p 180.83m/95.9963p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                         1.4091n     17.2298n     2.96189n
451.5p                   25.9825u     23.3067u     27.3674u
537.5p                  -273.729u    -181.275u    -75.6401u
557.5p                   146.151u    -71.1036u    -86.2985u
612.5p                   78.6383u     3.50553u     400.811u
692.5p                   163.226u     33.8712u     42.8719u
827.5p                   31.8843u     35.6945u    -2.57923m
872.5p                  -270.061u     33.1024u    -3.99973m
902.5p                   -568.56u     31.7258u     -5.9571m
932.5p                  -883.438u     30.8062u     -10.178m
952.5p                  -1.09331m     30.4797u    -11.6811m
962.5p                  -1.19859m     30.4066u    -11.6885m
972.5p                  -1.30494m     30.3946u    -11.0227m
987.5p                  -1.46926m     30.3407u    -8.41652m
997.5p                  -1.58324m     30.4877u     -5.3437m
1.0025n                 -1.64176m     30.7301u    -3.32649m
1.0125n                 -1.76536m     30.9661u     1.83842m
1.0175n                 -1.83099m     30.9686u     5.07009m
1.0275n                 -1.96954m      31.302u     13.0939m
1.0325n                 -2.04325m     31.6233u     18.0127m
1.0375n                 -2.12182m     31.6966u     23.6456m
1.0425n                 -2.20372m     32.0436u     30.2416m
1.0525n                 -2.38351m     32.5238u     48.8148m
1.0575n                 -2.48244m     32.6663u     57.0006m
1.0725n                 -2.81877m      33.659u     79.9302m
1.0825n                 -3.08391m     34.3101u     95.7821m
1.0925n                 -3.38736m     35.0135u     112.291m
1.1025n                 -3.73477m     35.7652u     129.443m
1.1175n                 -4.36558m     36.8791u     156.108m
1.1375n                  -5.6428m     38.5991u     191.309m
1.1475n                 -6.48818m     39.4733u     207.965m
1.1525n                 -6.90525m     39.9833u     215.796m
1.1625n                 -7.65603m     40.8131u     230.572m
1.1725n                 -8.24922m     41.5675u      243.73m
1.1825n                 -8.65272m     42.1855u     255.151m
1.1925n                 -8.83649m     42.5765u      264.85m
1.1975n                 -8.83553m     42.5852u     269.135m
1.2075n                 -8.62266m     42.3755u     276.492m
1.2175n                 -8.09354m     41.5033u      282.53m
1.2275n                 -7.20166m     39.6831u     287.452m
1.2425n                 -5.07002m     34.4585u     293.123m
1.2525n                 -3.03369m     28.6933u     296.043m
1.2625n                 -423.362u     20.7256u     298.412m
1.2725n                  2.84762m     10.2907u     300.338m
1.2825n                  6.89131m    -2.77607u     301.909m
1.2875n                  9.25422m    -10.3592u     302.606m
1.2925n                  11.9019m    -18.5359u     303.194m
1.2975n                  14.9753m    -27.4574u      303.77m
1.3025n                  19.0104m    -36.9586u     304.251m
1.3075n                  23.6756m    -47.1751u     304.729m
1.3375n                   45.323m    -120.554u     306.742m
1.3525n                  56.5644m    -164.028u     307.401m
1.3675n                  68.3621m    -211.189u     307.952m
1.3875n                  84.9612m    -278.603u     308.501m
1.4225n                  114.891m    -405.839u     309.159m
1.4425n                  131.126m    -482.507u     309.435m
1.4525n                  138.661m    -521.757u     309.553m
1.4625n                  145.688m     -561.61u     309.659m
1.4775n                   155.14m    -622.593u      309.81m
1.4875n                  160.695m    -664.126u     309.893m
1.4975n                  165.649m    -706.472u     309.969m
1.5125n                  172.017m    -771.795u     310.062m
1.5225n                  175.597m    -816.795u     310.123m
1.5375n                   180.09m    -887.001u     310.215m
1.5525n                  183.714m    -961.266u      310.28m
1.5675n                  186.586m    -1.04073m     310.353m
1.5825n                  188.886m     -1.1268m     310.404m
1.6025n                  191.222m    -1.25485m     310.473m
1.6225n                  192.941m    -1.40273m     310.532m
1.6425n                   194.21m    -1.57647m     310.584m
1.6725n                  195.532m    -1.90079m     310.649m
1.7325n                  196.977m    -2.88547m     310.746m
1.8125n                  197.814m    -4.97901m     310.829m
1.8475n                  198.012m    -5.28425m     310.858m
1.8775n                  198.142m    -4.82843m     310.876m
1.9025n                  198.231m    -3.77864m     310.885m
1.9275n                  198.301m    -1.96773m     310.899m
1.9475n                  198.351m     143.914u     310.906m
1.9625n                  198.386m     2.18896m     310.908m
1.9775n                  198.413m     4.71485m     310.916m
1.9875n                  198.431m     6.75308m     310.918m
1.9975n                  198.449m     9.27339m     310.921m
2.0125n                  198.474m     13.8857m     310.923m
2.0425n                  198.515m     21.9333m     310.929m
2.0625n                  198.539m     27.5275m     310.933m
2.0925n                  198.569m     36.4566m     310.938m
2.1225n                  198.595m     46.0142m     310.943m
2.1925n                   198.64m     69.2132m      310.95m
2.2225n                  198.654m     78.4942m     310.953m
2.2425n                  198.662m     84.1341m     310.954m
2.2575n                  198.667m     88.0118m     310.956m
2.2725n                  198.673m     91.5643m     310.956m
2.2875n                  198.677m     94.7831m     310.958m
2.3075n                  198.683m     98.5641m     310.959m
2.3325n                   198.69m     102.518m     310.959m
2.3575n                  198.695m     105.706m      310.96m
2.3825n                    198.7m     108.244m      310.96m
2.4125n                  198.705m     110.591m     310.961m
2.4425n                  198.709m     112.339m     310.962m
2.4775n                  198.713m     113.815m     310.963m
2.5125n                  198.717m     114.852m     310.963m
2.5775n                  198.721m     116.032m     310.965m
2.6625n                  198.726m     116.787m     310.965m
2.7775n                  198.729m     117.216m     310.966m
2.9475n                  198.731m      117.45m     310.966m
3.5425n                  198.733m     117.607m     310.966m
6n                       198.733m     117.621m     310.966m

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         3.10084      2.88209      3.29862
497.5p                    3.10083      2.88206      3.29863
527.5p                      3.101      2.88215      3.29901
542.5p                     3.1015       2.8823      3.29978
553.5p                     3.1018      2.88257      3.29946
567.5p                     3.1015      2.88275      3.29968
582.5p                    3.10153      2.88265      3.29948
647.5p                    3.10093      2.88248      3.29593
697.5p                    3.09993      2.88233      3.29474
722.5p                    3.09941      2.88224      3.29535
747.5p                    3.09893      2.88215      3.29803
762.5p                    3.09868       2.8821      3.30069
782.5p                     3.0984      2.88203      3.30537
802.5p                    3.09818      2.88196      3.31127
817.5p                    3.09804      2.88191      3.31651
832.5p                    3.09795      2.88186      3.32252
847.5p                    3.09796      2.88181      3.32943
862.5p                    3.09814      2.88177      3.33746
877.5p                    3.09855      2.88172      3.34695
887.5p                    3.09897      2.88169      3.35432
897.5p                    3.09952      2.88167      3.36269
912.5p                     3.1006      2.88162      3.37702
922.5p                    3.10148       2.8816      3.38805
927.5p                    3.10197      2.88158      3.39431
937.5p                    3.10305      2.88156      3.40838
947.5p                    3.10427      2.88153      3.42435
957.5p                    3.10562       2.8815      3.44196
962.5p                    3.10635      2.88149      3.45134
972.5p                     3.1079      2.88146      3.47116
992.5p                    3.11142      2.88141      3.51315
1.0025n                    3.1134      2.88138      3.53341
1.0075n                   3.11445      2.88137      3.54267
1.0125n                   3.11554      2.88136      3.55095
1.0175n                   3.11666      2.88134       3.5579
1.0225n                   3.11784      2.88133      3.56329
1.0275n                   3.11905      2.88131      3.56708
1.0375n                   3.12163      2.88129      3.57278
1.0425n                   3.12299      2.88127      3.57451
1.0525n                    3.1259      2.88124      3.57625
1.0725n                    3.1325      2.88119      3.57756
1.0875n                   3.13831      2.88114      3.57795
1.1025n                   3.14505      2.88109       3.5784
1.1125n                   3.15014      2.88106      3.57873
1.1225n                   3.15575      2.88103      3.57914
1.1325n                   3.16185        2.881      3.57965
1.1475n                   3.17187      2.88094      3.58067
1.1575n                   3.17929      2.88091      3.58155
1.1675n                   3.18735      2.88087      3.58262
1.1775n                   3.19598      2.88083      3.58386
1.1875n                   3.20516       2.8808      3.58524
1.1975n                   3.21484      2.88076      3.58671
1.2325n                   3.25011      2.88063      3.59169
1.2425n                   3.25933      2.88059      3.59288
1.2525n                   3.26738      2.88056      3.59392
1.2575n                   3.27079      2.88055      3.59438
1.2625n                   3.27373      2.88054      3.59482
1.2675n                   3.27616      2.88053      3.59521
1.2725n                   3.27808      2.88052      3.59559
1.2775n                   3.27957      2.88051      3.59592
1.2875n                   3.28209      2.88051      3.59653
1.2925n                   3.28304      2.88052       3.5968
1.3075n                    3.2844      2.88056      3.59747
1.3225n                   3.28505      2.88064      3.59799
1.3575n                   3.28557      2.88104      3.59878
1.3925n                   3.28596      2.88179      3.59924
1.4425n                   3.28734      2.88356      3.59957
1.4875n                   3.28989      2.88592      3.59973
1.5325n                   3.29314      2.88905      3.59982
1.5575n                   3.29477      2.89116      3.59986
1.5775n                   3.29586      2.89307      3.59988
1.5975n                   3.29675      2.89519       3.5999
1.6175n                   3.29746      2.89756      3.59991
1.6375n                   3.29802      2.90023      3.59993
1.6525n                   3.29836      2.90244      3.59994
1.6675n                   3.29864      2.90488      3.59994
1.6825n                   3.29887      2.90758      3.59995
1.7075n                   3.29916       2.9127      3.59996
1.7325n                   3.29938      2.91873      3.59997
1.7475n                   3.29948      2.92278      3.59997
1.7625n                   3.29956      2.92713      3.59997
1.7825n                   3.29964      2.93337      3.59998
1.8075n                   3.29973      2.94186      3.59998
1.8275n                   3.29978       2.9492      3.59998
1.8725n                   3.29986      2.96642      3.59999
1.8875n                   3.29988      2.97188      3.59999
1.9025n                   3.29989      2.97688      3.59999
1.9175n                    3.2999      2.98123      3.59999
1.9325n                   3.29992      2.98473      3.59999
1.9425n                   3.29992      2.98654      3.59999
1.9525n                   3.29993      2.98793      3.59999
1.9625n                   3.29994      2.98897      3.59999
1.9775n                   3.29994      2.99018      3.59999
1.9975n                   3.29995      2.99103          3.6
2.0375n                   3.29996      2.99164          3.6
2.1475n                   3.29998      2.99203          3.6
2.2075n                   3.29999      2.99265          3.6
2.2625n                   3.29999      2.99373          3.6
2.3925n                       3.3      2.99706          3.6
2.4775n                       3.3       2.9985          3.6
2.5675n                       3.3       2.9993          3.6
2.6825n                       3.3      2.99974          3.6
3.0875n                       3.3      2.99999          3.6
6n                            3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        198.733m     117.621m     310.966m
553.5p                   198.671m     117.611m     310.631m
572.5p                   198.516m     117.568m     311.631m
612.5p                   199.372m     117.551m     314.097m
637.5p                   199.973m       117.7m     314.414m
657.5p                    200.27m     117.829m     313.477m
682.5p                   200.519m     118.034m     310.702m
707.5p                   200.549m     118.171m     306.218m
732.5p                   200.311m      118.27m         300m
747.5p                   200.035m     118.313m     295.305m
762.5p                   199.658m     118.345m     289.693m
777.5p                    199.18m     118.367m     282.871m
787.5p                   198.809m     118.377m     277.432m
797.5p                   198.396m     118.384m     271.057m
807.5p                   197.942m     118.388m     263.486m
817.5p                   197.449m     118.388m     254.497m
822.5p                   197.188m     118.387m     249.587m
827.5p                   196.917m     118.385m      244.03m
832.5p                   196.637m     118.382m     237.567m
837.5p                   196.347m     118.378m     230.217m
842.5p                   196.048m     118.374m     221.928m
847.5p                    195.74m     118.368m     212.808m
857.5p                   195.094m     118.354m     192.715m
877.5p                   193.686m     118.315m     150.421m
887.5p                   192.921m     118.289m      130.24m
897.5p                   192.113m      118.26m     111.383m
907.5p                   191.259m     118.227m     94.0882m
912.5p                   190.814m     118.209m     86.0486m
922.5p                   189.885m      118.17m      71.222m
932.5p                   188.901m     118.127m     58.0994m
942.5p                   187.856m      118.08m      46.735m
952.5p                   186.744m     118.029m     37.1599m
962.5p                   185.556m     117.975m     29.3414m
967.5p                   184.931m     117.947m      26.058m
977.5p                   183.613m     117.887m      20.622m
987.5p                   182.192m     117.824m     16.4648m
1.0025n                  179.836m     117.723m     11.4837m
1.0125n                   178.09m     117.652m     7.44753m
1.0175n                  177.156m     117.615m     6.46431m
1.0375n                  172.939m      117.46m     4.56417m
1.0575n                  167.756m     117.293m     3.37734m
1.0775n                   161.29m     117.115m      2.5903m
1.0925n                  155.398m     116.975m     2.20336m
1.1125n                  146.163m     116.779m     1.77736m
1.1275n                  137.813m     116.627m      1.5157m
1.1375n                  131.359m     116.522m     1.38491m
1.1525n                  120.516m     116.362m     1.23478m
1.2075n                  76.9577m     115.732m     810.805u
1.2225n                  65.7216m      115.55m     742.811u
1.2325n                  58.6261m     115.427m     696.269u
1.2475n                   48.688m     115.237m     625.182u
1.2575n                  42.5893m     115.109m     587.611u
1.2725n                  34.3151m     114.912m     543.752u
1.2825n                   29.424m     114.778m     512.329u
1.2925n                  25.0587m     114.643m      483.07u
1.3075n                  19.5129m     114.435m     436.332u
1.3225n                  15.1245m     114.222m     406.414u
1.3375n                  11.7332m     114.004m      367.56u
1.3675n                  6.20328m      113.55m     310.756u
1.3775n                  4.75774m     113.394m     294.034u
1.3925n                  3.78033m     113.153m     275.658u
1.4175n                  2.71982m     112.736m     236.276u
1.4775n                  1.35212m     111.634m     171.168u
1.5725n                  573.109u     109.474m     106.457u
1.6325n                  375.577u     107.693m     78.0745u
1.6875n                  267.722u     105.605m     56.7942u
1.7375n                  201.981u     103.139m     43.7715u
1.7775n                  163.004u     100.602m     35.5428u
1.8175n                  132.403u     97.3602m     28.8607u
1.8525n                   110.91u     93.7545m     25.3738u
1.8825n                  95.3933u     89.9594m     21.7933u
1.9125n                  82.1605u     85.4807m     18.7227u
1.9375n                  72.5112u     81.1716m     15.4368u
1.9625n                   64.201u     76.1805m     14.5444u
1.9825n                  58.2035u     71.7208m     13.1498u
2.0075n                  51.4289u     65.7089m     10.7024u
2.0925n                  34.0658u     43.9154m      7.5715u
2.1325n                  28.0654u     34.1096m      6.2016u
2.1525n                  25.4774u     29.5305m     5.61409u
2.1725n                  23.1298u     25.2309m     5.08319u
2.1925n                  20.9998u     21.2557m     4.60342u
2.2125n                  19.0671u     17.6494m      4.1698u
2.2325n                  17.3131u     14.4518m     3.77787u
2.2475n                  16.0641u     12.3388m     3.00476u
2.2675n                  14.5858u     9.90676m     2.69884u
2.2875n                  13.2439u     7.89265m     2.42328u
2.3125n                  11.7736u     5.86625m     2.55184u
2.3425n                  10.1898u     3.88008m     2.20525u
2.3625n                  9.25441u     2.78441m     2.00155u
2.3825n                  8.40512u     2.10798m     1.81727u
2.4375n                  6.42597u     1.23397m     1.06623u
2.5175n                  4.37061u     644.396u     679.028n
2.6325n                  2.52723u     283.225u     563.974n
2.7975n                  1.13452u     99.3558u     118.674n
6n                       1.46974n     17.2881n     3.73922n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
537.5p                    3.30004      3.00002      3.60007
551.5p                    3.30007      3.00005      3.59972
577.5p                    3.29973      3.00003      3.59934
607.5p                    3.29966      2.99989      3.59962
717.5p                    3.30014      2.99992       3.6025
757.5p                    3.30039      2.99996      3.60412
777.5p                    3.30051      2.99998      3.60559
792.5p                    3.30059      2.99999      3.60732
807.5p                    3.30068            3      3.60992
827.5p                    3.30079      3.00001      3.61468
832.5p                    3.30081      3.00002      3.61508
837.5p                    3.30084      3.00002      3.61474
842.5p                    3.30087      3.00002      3.61348
847.5p                    3.30089      3.00003      3.61112
852.5p                    3.30092      3.00003      3.60755
857.5p                    3.30095      3.00004      3.60269
862.5p                    3.30098      3.00004      3.59654
867.5p                    3.30101      3.00004      3.58912
872.5p                    3.30104      3.00005      3.58053
877.5p                    3.30107      3.00005      3.57086
882.5p                     3.3011      3.00006      3.56024
887.5p                    3.30113      3.00006      3.54884
897.5p                    3.30119      3.00007      3.52437
912.5p                     3.3013      3.00008      3.48629
922.5p                    3.30138      3.00009      3.46198
932.5p                    3.30147       3.0001      3.43973
937.5p                    3.30152       3.0001      3.42956
942.5p                    3.30157      3.00011      3.42005
947.5p                    3.30162      3.00011       3.4112
957.5p                    3.30174      3.00012      3.39534
967.5p                    3.30187      3.00013      3.38159
977.5p                    3.30202      3.00014      3.36952
987.5p                    3.30219      3.00014      3.35867
997.5p                    3.30238      3.00015       3.3487
1.0075n                   3.30261      3.00016      3.33942
1.0175n                   3.30288      3.00016      3.33101
1.0275n                   3.30319      3.00017      3.32409
1.0425n                   3.30377      3.00018      3.31636
1.0525n                   3.30424      3.00019      3.31062
1.0575n                    3.3045      3.00019      3.30889
1.0775n                   3.30577       3.0002      3.30586
1.0975n                   3.30746      3.00021      3.30397
1.1175n                   3.30912      3.00022      3.30273
1.1275n                   3.30931      3.00023      3.30225
1.1375n                   3.30875      3.00023      3.30186
1.1475n                   3.30719      3.00024      3.30152
1.1525n                   3.30597      3.00024      3.30141
1.1625n                   3.30252      3.00025      3.30113
1.1675n                   3.30027      3.00025      3.30097
1.1725n                   3.29766      3.00025      3.30089
1.1825n                   3.29134      3.00025      3.30068
1.1875n                   3.28764      3.00026      3.30056
1.1975n                   3.27926      3.00026      3.30038
1.2025n                   3.27461      3.00026      3.30033
1.2125n                   3.26452      3.00027      3.30018
1.2275n                   3.24791      3.00028      3.29996
1.2525n                   3.21869      3.00029      3.29972
1.2625n                   3.20734      3.00029      3.29963
1.2775n                   3.19145       3.0003      3.29949
1.2875n                   3.18183       3.0003      3.29942
1.2975n                   3.17308      3.00031      3.29936
1.3025n                   3.16902      3.00031      3.29934
1.3125n                   3.16153      3.00032      3.29928
1.3275n                   3.15167      3.00032       3.2992
1.3425n                   3.14317      3.00033      3.29914
1.3625n                   3.13335      3.00035      3.29906
1.3875n                   3.12269      3.00036      3.29897
1.4025n                   3.11739      3.00037      3.29894
1.4275n                   3.11011      3.00039      3.29887
1.4375n                   3.10853       3.0004      3.29885
1.4525n                   3.10699      3.00042      3.29883
1.4725n                   3.10551      3.00044       3.2988
1.4975n                   3.10422      3.00047      3.29876
1.5375n                   3.10295      3.00053      3.29872
1.5925n                   3.10202      3.00065      3.29869
1.6875n                   3.10134      3.00099      3.29865
1.7575n                   3.10113      3.00148      3.29863
1.8325n                     3.101      3.00243      3.29863
1.9175n                   3.10093      3.00429      3.29862
1.9375n                   3.10091      3.00455      3.29862
1.9575n                    3.1009      3.00442      3.29862
1.9725n                    3.1009      3.00394      3.29862
1.9875n                   3.10089      3.00304      3.29862
2.0025n                   3.10089      3.00163      3.29862
2.0125n                   3.10088      3.00038      3.29862
2.0225n                   3.10088      2.99886      3.29862
2.0375n                   3.10088      2.99604      3.29862
2.0475n                   3.10088       2.9938      3.29862
2.0575n                   3.10087      2.99127      3.29862
2.0675n                   3.10087      2.98846      3.29862
2.0775n                   3.10087      2.98538      3.29862
2.0925n                   3.10087       2.9803      3.29862
2.1125n                   3.10086      2.97276      3.29862
2.1325n                   3.10086       2.9646      3.29862
2.1825n                   3.10086      2.94348      3.29862
2.1975n                   3.10085      2.93749      3.29862
2.2125n                   3.10085      2.93186      3.29862
2.2325n                   3.10085      2.92503      3.29862
2.2475n                   3.10085      2.92044      3.29862
2.2625n                   3.10085       2.9163      3.29862
2.2825n                   3.10085      2.91144      3.29862
2.3075n                   3.10085      2.90627      3.29862
2.3225n                   3.10085      2.90357      3.29862
2.3375n                   3.10085      2.90111      3.29862
2.3725n                   3.10085      2.89605      3.29862
2.4125n                   3.10085      2.89096      3.29862
2.4325n                   3.10085      2.88886      3.29862
2.4525n                   3.10085      2.88736      3.29862
2.4775n                   3.10085      2.88625      3.29862
2.5125n                   3.10085      2.88519      3.29862
2.5825n                   3.10085      2.88381      3.29862
2.6625n                   3.10085      2.88294      3.29862
2.7625n                   3.10084      2.88244      3.29862
2.9025n                   3.10084       2.8822      3.29862
6n                        3.10084      2.88209      3.29862

[End]
