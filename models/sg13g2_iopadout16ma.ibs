[IBIS Ver]      5.0
[File Name]     sg13g2_iopadout16ma.ibs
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
         The ground clamp is extracted from the high state and the power clamp
           from the low state by the line method, and both are subtracted from
           both driven states.
         C_comp is the mean of the low and high states. In fF, for typ, min and
           max:
         low: 203.8, 213.9, 196.9.
         high: 304.8, 317.5, 297.6.
         Made by: inbisfit build sg13g2_IOPadOut16mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadOut16mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadout16ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadout16ma
Model_type      Output
| variable                    typ          min          max
C_comp                   254.308f     265.692f     247.243f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -31.7482m    -23.2354m    -40.4573m
-1.175                   -16.589m    -11.0861m    -22.5024m
-1.05                   -15.7243m    -10.4108m    -21.4622m
-950m                   -14.9019m    -9.78788m    -20.4476m
-825m                   -13.6898m    -8.90412m     -18.924m
-725m                   -12.5624m    -8.10465m    -17.5076m
-650m                   -11.5977m    -7.44783m    -16.2221m
-575m                   -10.4955m    -6.72945m    -14.7322m
-500m                   -9.23606m    -5.93716m    -13.0021m
-425m                   -7.92598m    -5.06502m    -11.1988m
-325m                   -6.11894m    -3.88081m    -8.69127m
-200m                   -3.78808m    -2.38096m    -5.41569m
0                       -40.1508p     -1.4857n    -209.118p
100m                     1.84356m     1.13733m     2.67283m
200m                     3.59566m     2.20669m     5.23976m
300m                     5.22646m     3.19274m     7.63838m
375m                     6.34952m     3.86645m     9.30546m
450m                     7.38293m     4.48282m     10.8481m
525m                      8.3247m     5.04162m     12.2615m
600m                     9.17579m     5.54425m     13.5456m
700m                     10.1754m     6.13177m     15.0627m
775m                     10.8306m     6.51514m     16.0626m
875m                       11.59m     6.95788m     17.2279m
975m                     12.2338m     7.33192m     18.2214m
1.075                    12.7781m     7.64727m     19.0658m
1.175                    13.2378m      7.9131m     19.7823m
1.3                       13.714m     8.18806m     20.5276m
1.425                    14.1013m     8.41168m     21.1362m
1.55                     14.4181m     8.59476m     21.6353m
1.775                    14.8553m     8.84827m      22.325m
2.05                     15.2297m     9.06726m     22.9149m
2.375                    15.5322m     9.24677m     23.3878m
2.775                    15.7839m     9.39966m     23.7756m
3.375                    16.0357m     9.57537m     24.1505m
7.2                      17.5017m     10.6875m     26.0454m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     40.5841m      23.183m     57.1577m
-1.175                   16.9532m     9.92741m     24.4199m
-1.075                   15.9421m     9.35747m      23.011m
-975m                     14.855m     8.73937m     21.4997m
-850m                    13.4255m      7.8959m     19.4578m
-775m                    12.4993m     7.36966m     18.0728m
-675m                    11.1275m     6.64139m     16.0025m
-575m                    9.58396m     5.81641m     13.7251m
-500m                     8.3401m      5.1215m     11.9131m
-425m                    7.04597m     4.37617m     10.0452m
-225m                    3.58944m     2.26083m     5.12811m
-125m                      1.954m     1.23268m     2.79433m
0                        924.463p     4.38057n     202.021p
125m                    -1.84942m    -1.17306m    -2.65164m
225m                    -3.25386m    -2.06545m    -4.67225m
350m                    -4.90212m    -3.11067m    -7.05829m
450m                    -6.12935m    -3.88426m    -8.85038m
550m                    -7.26848m    -4.59604m    -10.5308m
650m                    -8.31467m    -5.24206m    -12.0932m
750m                    -9.26536m    -5.82065m    -13.5334m
850m                    -10.1206m     -6.3326m    -14.8499m
950m                     -10.883m    -6.78078m    -16.0439m
1.075                   -11.7126m    -7.25829m    -17.3697m
1.175                   -12.2854m    -7.58097m    -18.3043m
1.3                     -12.8997m    -7.92007m    -19.3272m
1.425                   -13.4151m    -8.19861m    -20.2042m
1.55                    -13.8462m    -8.42723m    -20.9527m
1.7                     -14.2711m    -8.64864m    -21.7051m
1.85                    -14.6144m    -8.82469m    -22.3244m
2.1                     -15.0495m    -9.04445m    -23.1243m
2.375                   -15.3883m    -9.21348m    -23.7582m
2.675                   -15.6488m    -9.34272m    -24.2505m
3.05                    -15.8741m    -9.45451m    -24.6775m
3.475                   -16.0478m    -9.56794m    -25.0056m
4.075                   -16.3183m    -9.74883m    -25.3162m
4.175                   -16.3612m     -9.7773m    -25.4404m
7.2                     -17.6611m    -10.6387m    -27.3233m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -31.9304m    -27.9861m     -37.446m
-1.175                  -4.03935m    -4.23746m    -4.57812m
-1.075                  -2.92196m     -3.2807m    -3.26716m
-975m                   -1.89922m    -2.38037m    -2.08625m
-900m                   -1.22345m    -1.75288m    -1.39461m
-825m                   -705.609u     -1.1755m    -961.602u
-725m                   -333.547u    -535.997u    -449.105u
-675m                   -190.918u    -309.933u    -244.115u
-625m                   -82.3854u    -164.663u    -95.9903u
-575m                   -10.8777u    -74.2242u    -1.61746u
-500m                           0    -1.91571u            0
0                               0            0            0
7.2                             0            0            0

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     84.1772m     83.1686m     90.8803m
-1.175                   10.4861m     13.5739m     10.4404m
-1.05                    6.80141m     10.0488m     6.45572m
-975m                    4.75157m     8.00743m     4.32889m
-900m                    2.94462m     6.04474m     2.72617m
-825m                    1.62914m     4.19728m     1.82699m
-775m                    1.13506m     3.05564m     1.37959m
-700m                     675.74u     1.56366m     840.275u
-625m                    361.375u     627.535u     450.271u
-550m                    154.719u     247.206u     198.153u
-450m                    19.6081u     59.9974u     41.0248u
0                               0            0            0
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              465.852m/446.154p 278.643m/650.188p 714.662m/348.595p
dV/dt_f              469.015m/529.406p 279.43m/722.342p 703.448m/408.337p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        1.03611n      46.964n     4.44311n
685p                     245.198u     49.5915u     86.6065u
895p                    -921.156u     70.4725u    -5.66931m
1.015n                  -2.86145m     79.9705u    -13.8729m
1.045n                  -3.42746m     83.9754u    -12.1753m
1.075n                  -4.07879m     87.9359u    -6.90766m
1.105n                  -4.86097m     92.4748u     2.96172m
1.125n                  -5.47392m     94.8628u     12.9471m
1.145n                  -6.16193m     95.8879u     26.5752m
1.165n                  -6.92361m     93.7544u     44.9921m
1.185n                   -7.8179m     85.5327u     69.9469m
1.195n                  -8.38049m     77.9187u     85.6521m
1.205n                   -9.0417m     67.7677u     104.023m
1.215n                   -9.7437m     54.3021u      125.39m
1.225n                  -10.3919m     37.7743u     149.764m
1.245n                  -11.3105m    -5.74244u     202.005m
1.255n                  -11.5473m    -32.7402u      225.95m
1.285n                   -11.315m    -133.239u     293.233m
1.325n                  -8.53795m     -309.23u      382.62m
1.355n                  -4.19743m    -467.704u     450.871m
1.385n                   2.60637m    -644.498u     519.584m
1.415n                    12.563m    -836.566u     588.189m
1.445n                   26.5777m    -1.04128m     655.317m
1.465n                   38.7575m    -1.18412m     698.752m
1.485n                   53.7164m    -1.33182m     740.712m
1.505n                   71.9334m    -1.48454m     780.888m
1.525n                   93.7942m    -1.64269m     819.013m
1.545n                   118.565m    -1.80704m     854.877m
1.575n                   152.933m    -2.06779m      904.13m
1.595n                   175.019m    -2.25346m      933.82m
1.625n                   208.786m    -2.55508m      973.66m
1.655n                   243.202m    -2.89236m      1.00811
1.685n                   278.241m    -3.27446m      1.03756
1.715n                   313.666m    -3.70891m      1.06256
1.745n                   349.192m    -4.19885m      1.08363
1.775n                   384.431m    -4.74556m      1.10134
1.805n                   419.007m    -5.36175m      1.11617
1.845n                   463.397m    -6.33487m      1.13224
1.885n                   505.082m    -7.31226m      1.14487
1.925n                   543.404m    -7.85608m      1.15479
1.965n                   577.935m    -7.68608m      1.16258
2.015n                   615.515m    -6.21809m      1.17001
2.045n                   635.127m    -4.53994m       1.1735
2.075n                   652.645m    -2.16013m      1.17641
2.105n                   668.204m     1.02148m      1.17884
2.135n                   681.956m     5.11914m      1.18086
2.165n                   694.066m     10.2607m      1.18256
2.195n                   704.698m      16.586m      1.18397
2.225n                   714.012m     24.2445m      1.18515
2.245n                   719.559m     30.1667m      1.18582
2.285n                    729.25m     44.1758m      1.18695
2.315n                   735.437m     56.8136m      1.18764
2.355n                    742.46m     75.9661m      1.18838
2.385n                   746.933m     89.4174m      1.18883
2.455n                   755.226m     121.395m      1.18961
2.545n                   762.572m     164.544m      1.19023
2.685n                   769.284m     233.002m      1.19073
2.765n                   771.537m     270.301m      1.19087
2.815n                   772.567m     292.141m      1.19093
2.855n                   773.233m     308.583m      1.19097
2.905n                   773.906m     327.693m        1.191
2.945n                   774.341m      341.76m      1.19102
2.995n                    774.78m      357.78m      1.19105
3.055n                   775.186m     374.744m      1.19106
3.105n                   775.447m     387.084m      1.19107
3.165n                   775.688m     399.898m      1.19108
3.225n                   775.869m      410.76m      1.19109
3.285n                   776.006m     419.899m      1.19109
3.345n                   776.108m      427.55m       1.1911
3.415n                   776.196m     434.885m       1.1911
3.485n                   776.259m     440.797m       1.1911
3.555n                   776.304m     445.546m       1.1911
3.635n                   776.341m     449.831m       1.1911
3.725n                   776.368m      453.51m       1.1911
3.925n                     776.4m     458.712m       1.1911
4.175n                   776.413m     461.882m       1.1911
4.455n                   776.418m     463.392m       1.1911
4.855n                   776.419m      464.13m       1.1911
7n                       776.419m     464.405m       1.1911

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         2.51831      2.53428      2.42759
515p                      2.51825      2.53418      2.42764
557p                      2.51998      2.53534      2.42984
615p                       2.5194      2.53537       2.4258
685p                      2.51672      2.53504      2.41984
715p                       2.5153      2.53483      2.42004
745p                      2.51395       2.5346      2.42534
775p                      2.51272      2.53436      2.43668
805p                      2.51171      2.53411      2.45426
835p                      2.51142      2.53385      2.47823
855p                      2.51205      2.53368        2.498
875p                      2.51354      2.53351      2.52119
895p                      2.51605      2.53333      2.54832
915p                      2.51967      2.53315       2.5802
935p                      2.52445      2.53297      2.61785
945p                      2.52729      2.53288      2.63916
955p                      2.53044      2.53279      2.66222
975p                      2.53767       2.5326      2.71288
995p                      2.54619      2.53241      2.77048
1.005n                    2.55095      2.53232       2.8029
1.025n                    2.56149      2.53212      2.87459
1.035n                    2.56729      2.53202      2.91359
1.055n                    2.58006      2.53182      2.99723
1.065n                    2.58705      2.53171      3.04152
1.085n                    2.60239       2.5315      3.13377
1.115n                    2.62925      2.53117      3.27362
1.135n                    2.65016      2.53093      3.35966
1.145n                    2.66164      2.53082      3.39872
1.155n                    2.67383       2.5307      3.43452
1.165n                    2.68678      2.53058      3.46653
1.175n                    2.70047      2.53046       3.4942
1.185n                     2.7149      2.53035        3.517
1.195n                    2.73002      2.53024       3.5346
1.205n                    2.74576      2.53013      3.54712
1.215n                    2.76209      2.53004      3.55535
1.235n                    2.79682      2.52991      3.56521
1.245n                    2.81539      2.52988       3.5678
1.265n                    2.85497       2.5299      3.57124
1.295n                    2.91973      2.53022      3.57449
1.355n                    3.05921      2.53229      3.57836
1.375n                    3.10391       2.5335      3.57928
1.395n                    3.14556      2.53501      3.58012
1.415n                    3.18297      2.53684      3.58089
1.425n                    3.19968      2.53788      3.58126
1.435n                    3.21483        2.539      3.58161
1.445n                    3.22825      2.54021      3.58196
1.455n                    3.23983      2.54151       3.5823
1.465n                    3.24948      2.54289      3.58264
1.475n                    3.25722      2.54437      3.58297
1.495n                    3.26753      2.54761      3.58362
1.515n                     3.2734      2.55123      3.58427
1.535n                    3.27644      2.55525      3.58492
1.585n                    3.28045      2.56715      3.58659
1.635n                    3.28257      2.58199      3.58833
1.665n                    3.28346      2.59253      3.58939
1.695n                     3.2842       2.6045      3.59045
1.725n                    3.28485      2.61807      3.59149
1.755n                    3.28545      2.63344      3.59249
1.785n                    3.28603      2.65072      3.59342
1.815n                    3.28659       2.6699      3.59427
1.845n                    3.28715      2.69087      3.59505
1.885n                    3.28792       2.7214      3.59595
1.905n                    3.28831      2.73776      3.59634
1.935n                    3.28891      2.76358      3.59687
2.025n                     3.2908      2.84571      3.59806
2.065n                    3.29166      2.88094      3.59844
2.085n                    3.29209      2.89753       3.5986
2.105n                    3.29251      2.91315      3.59875
2.135n                    3.29314      2.93423      3.59894
2.155n                    3.29354       2.9464      3.59905
2.175n                    3.29394      2.95686      3.59915
2.205n                     3.2945       2.9691      3.59928
2.225n                    3.29486      2.97496      3.59935
2.245n                     3.2952      2.97917      3.59942
2.285n                    3.29584      2.98405      3.59953
2.365n                    3.29691      2.98729       3.5997
2.485n                    3.29806      2.98917      3.59985
3.325n                    3.29994      2.99656          3.6
3.715n                    3.29999      2.99869          3.6
4.525n                        3.3      2.99985          3.6
7n                            3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        776.419m     464.406m       1.1911
535p                     776.391m     464.475m      1.19023
550p                     775.831m      464.37m      1.19147
595p                     777.769m     464.446m      1.19554
635p                     778.982m      464.98m      1.19598
675p                     779.736m     465.369m       1.1907
715p                     779.552m     465.652m      1.17879
755p                     778.211m     465.862m      1.15923
785p                     776.399m     465.969m      1.13775
795p                     775.639m     465.994m      1.12859
805p                       774.8m     466.011m      1.11677
815p                     773.883m     466.023m      1.09933
825p                     772.885m     466.026m       1.0761
835p                     771.808m     466.024m      1.04606
845p                     770.648m     466.013m      1.00919
855p                     769.405m     465.996m     965.654m
865p                     768.076m     465.969m     916.789m
895p                     763.551m     465.848m     755.529m
905p                     761.851m      465.79m     702.843m
915p                     760.048m     465.726m     652.853m
925p                     758.136m     465.653m      606.36m
935p                     756.109m     465.574m     563.628m
945p                     753.959m     465.485m     524.731m
955p                     751.678m      465.39m     489.419m
965p                     749.257m     465.285m     457.424m
975p                     746.684m     465.174m     428.348m
985p                     743.946m     465.055m     401.867m
1.005n                    737.91m     464.794m     355.337m
1.025n                   730.965m     464.503m     315.634m
1.045n                   722.818m     464.183m     281.135m
1.065n                    713.12m     463.834m     250.683m
1.085n                    700.11m     463.457m     223.458m
1.105n                    681.46m     463.053m     198.881m
1.115n                   669.751m     462.842m      187.45m
1.125n                   656.342m     462.622m     176.539m
1.135n                   641.214m     462.397m      166.11m
1.145n                   624.392m     462.165m     156.138m
1.165n                   586.237m     461.682m     137.469m
1.195n                    521.76m     460.909m     112.391m
1.225n                   456.779m     460.078m     90.5231m
1.245n                   416.725m     459.492m     77.6095m
1.265n                   380.339m      458.88m     65.9648m
1.285n                   347.678m     458.242m     55.5421m
1.295n                   332.657m     457.913m      50.775m
1.315n                   304.967m     457.233m     42.1003m
1.345n                   268.502m      456.16m     31.1439m
1.375n                   236.956m     455.017m     22.4846m
1.415n                   200.794m     453.374m      14.114m
1.435n                   184.744m     452.497m     11.1045m
1.465n                   162.755m     451.101m     7.77375m
1.515n                   130.765m     448.532m     3.99179m
1.545n                   113.941m     446.817m     2.34067m
1.575n                   98.6745m     444.946m      1.8591m
1.635n                   72.3552m     440.626m     1.21683m
1.665n                   61.1372m     438.105m     982.793u
1.705n                   48.0544m     434.266m     742.992u
1.745n                   37.0003m     429.749m     563.003u
1.785n                   27.8517m     424.357m     427.887u
1.845n                   17.3986m     413.998m     284.763u
1.885n                   12.3691m     404.499m     217.852u
1.915n                   9.47388m     395.022m     178.731u
1.935n                    7.9057m     387.395m     156.655u
1.965n                   6.00795m      373.94m     128.629u
1.995n                   4.52372m     358.224m     105.934u
2.015n                   3.67444m     346.688m     93.1075u
2.045n                   2.53107m     328.223m     76.7926u
2.125n                   1.31685m     276.509m     46.3565u
2.165n                   1.06896m     251.462m     36.1614u
2.215n                   826.217u     222.252m     26.5567u
2.255n                   672.352u     200.854m      20.816u
2.295n                   547.125u     181.222m     16.3524u
2.335n                   445.269u     163.252m     12.8727u
2.375n                    362.73u     146.797m     10.1533u
2.425n                   280.444u     128.131m     7.64832u
2.485n                   206.092u     108.188m     5.42038u
2.555n                   143.995u     87.8724m      3.5604u
2.615n                   105.976u     72.6962m     2.52395u
2.685n                   74.1742u     57.3442m     1.78691u
2.755n                    51.942u     44.3228m     1.13447u
2.835n                      34.6u     32.0726m     716.223n
2.905n                   24.2711u     23.4756m     572.091n
2.985n                   16.1912u      15.846m     389.739n
3.075n                   10.2692u     9.70839m     165.847n
3.175n                   6.19976u     5.33834m     80.7998n
3.305n                   3.22627u     2.23136m     110.868n
3.445n                    1.5976u     918.092u     76.9887n
4.165n                   45.6074n     78.7794u     38.5099n
7n                       2.06063n      56.274n     18.1149n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
575p                      3.29957      2.99974      3.59945
725p                      3.30042      2.99993      3.60423
805p                      3.30108      3.00001      3.61217
815p                      3.30116      3.00002      3.61014
825p                      3.30125      3.00003      3.60536
835p                      3.30134      3.00005      3.59732
845p                      3.30144      3.00006       3.5858
855p                      3.30153      3.00007      3.57082
865p                      3.30164      3.00008      3.55278
875p                      3.30174       3.0001      3.53228
905p                      3.30211      3.00014      3.46189
955p                      3.30299       3.0002      3.33619
985p                      3.30381      3.00024      3.26321
1.015n                    3.30501      3.00028      3.19471
1.045n                    3.30674      3.00031      3.13168
1.075n                    3.30822      3.00035      3.07428
1.105n                    3.30496      3.00038      3.02201
1.125n                    3.29866       3.0004      2.98954
1.145n                    3.28836      3.00043      2.95859
1.155n                    3.28162      3.00044      2.94356
1.175n                    3.26499      3.00046      2.91418
1.185n                    3.25521      3.00047      2.89974
1.205n                    3.23315      3.00049      2.87118
1.235n                    3.19548      3.00053      2.82859
1.315n                    3.08614      3.00063       2.7138
1.355n                    3.03356      3.00068       2.6574
1.385n                    2.99665      3.00073      2.61757
1.405n                    2.97345      3.00077      2.59283
1.445n                     2.9306      3.00085      2.54883
1.475n                    2.90149      3.00092      2.52119
1.495n                    2.88343      3.00098      2.50538
1.515n                    2.86635      3.00104      2.49164
1.545n                    2.84235      3.00114      2.47474
1.565n                    2.82729      3.00122      2.46575
1.595n                    2.80585      3.00137      2.45528
1.675n                    2.75324      3.00192      2.43826
1.745n                    2.70974      3.00273      2.43304
1.825n                    2.66116      3.00418      2.43051
1.875n                    2.63223      3.00461      2.42957
1.925n                    2.60576      3.00248      2.42893
1.965n                    2.58713      2.99782      2.42857
1.995n                     2.5749      2.99221      2.42837
2.015n                    2.56762      2.98736      2.42825
2.055n                    2.55515      2.97491      2.42808
2.075n                    2.54993      2.96732      2.42801
2.105n                    2.54327      2.95434      2.42792
2.125n                    2.53956      2.94472      2.42787
2.155n                    2.53495      2.92904      2.42781
2.195n                    2.53026      2.90638      2.42775
2.255n                    2.52496      2.87049      2.42769
2.325n                    2.52219      2.82905      2.42765
2.375n                    2.52122      2.80137      2.42763
2.415n                    2.52063      2.78085      2.42762
2.465n                    2.52006      2.75746      2.42761
2.515n                    2.51963      2.73656       2.4276
2.565n                    2.51931      2.71796       2.4276
2.625n                    2.51902      2.69828      2.42759
2.695n                    2.51879      2.67827      2.42759
2.785n                     2.5186      2.65595      2.42759
2.895n                    2.51847      2.63187      2.42759
3.025n                    2.51839      2.60582      2.42759
3.135n                    2.51835      2.58539      2.42759
3.225n                    2.51834      2.57059      2.42759
3.305n                    2.51833       2.5597      2.42759
3.385n                    2.51832      2.55133      2.42759
3.485n                    2.51831      2.54417      2.42759
3.595n                    2.51831      2.53943      2.42759
3.705n                    2.51831      2.53691      2.42759
3.875n                    2.51831      2.53557      2.42759
4.545n                    2.51831       2.5344      2.42759
7n                        2.51831      2.53428      2.42759

[End]
