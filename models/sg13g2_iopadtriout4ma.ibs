[IBIS Ver]      5.0
[File Name]     sg13g2_iopadtriout4ma.ibs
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
         C_comp is the mean of the low, high and disabled states. In fF, for
           typ, min and max:
         low: 128.4, 136.6, 122.4.
         high: 152.9, 162.3, 146.7.
         disabled: 119.6, 128.0, 113.4.
         Made by: inbisfit build sg13g2_IOPadTriOut4mA
[Disclaimer] This model is simulated from the open kit netlist with ngspice. It
         is provided as is and carries no warranty of any kind.

[Component]     sg13g2_IOPadTriOut4mA
[Manufacturer]  IHP (sg13g2_io, open source kit)
[Package]
| package parasitics are not modelled yet
| variable                    typ          min          max
R_pkg                           0            0            0
L_pkg                           0            0            0
C_pkg                           0            0            0
[Pin]  signal_name          model_name
pad    pad                  sg13g2_iopadtriout4ma
iovdd  iovdd                POWER
iovss  iovss                GND
vdd    vdd                  POWER
vss    vss                  GND

[Model]         sg13g2_iopadtriout4ma
Model_type      3-state
Enable          Active-High
| variable                    typ          min          max
C_comp                    133.67f     142.287f       127.5f

[Voltage Range]               3.3            3          3.6
[Temperature Range]            25          125          -40

[Pulldown]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -7.74234m     -5.6692m    -9.85538m
-1.175                  -4.09765m    -2.73634m    -5.55839m
-1.05                    -3.8889m    -2.57281m    -5.30823m
-950m                    -3.6891m    -2.42178m     -5.0624m
-825m                   -3.39299m    -2.20515m    -4.69092m
-725m                   -3.11637m    -2.00897m    -4.34396m
-650m                    -2.8789m    -1.84738m    -4.02763m
-575m                   -2.60683m    -1.67024m    -3.65992m
-475m                   -2.19856m    -1.40568m    -3.10033m
-350m                   -1.64404m    -1.04433m    -2.33213m
-200m                   -947.019u    -595.234u    -1.35392m
0                       -38.2927f -1.02379e-20    -41.6922f
100m                      460.89u     284.333u     668.208u
200m                     898.916u     551.673u     1.30994m
275m                     1.20825m     738.935u     1.76414m
350m                     1.49623m     912.046u      2.1908m
425m                     1.76215m     1.07095m     2.58702m
500m                     2.00524m     1.21542m     2.95121m
575m                      2.2255m      1.3457m     3.28295m
675m                     2.48487m     1.49834m     3.67592m
750m                     2.65519m     1.59813m     3.93546m
850m                     2.85289m     1.71351m     4.23838m
925m                     2.98132m     1.78821m     4.43617m
1.025                    3.12935m     1.87408m     4.66523m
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
7.2                      4.73759m     2.74224m     7.43717m

[Pullup]
| voltage                  I(typ)       I(min)       I(max)
-3.6                      10.472m     5.85118m     15.2157m
-1.175                   4.26885m     2.47597m     6.22302m
-1.05                    3.93577m     2.29386m     5.73983m
-950m                    3.65021m     2.13585m     5.33367m
-850m                    3.35996m     1.96437m     4.90355m
-750m                    3.04365m     1.78902m     4.42054m
-650m                    2.68693m     1.60356m      3.8791m
-550m                     2.2912m      1.3914m     3.29188m
-425m                    1.75854m     1.08919m     2.51538m
-225m                    897.356u      565.08u     1.28241m
0                         316.41f -1.94479e-18     58.3615f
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
1.975                   -3.71261m    -2.23608m    -5.68906m
2.3                     -3.82682m     -2.2933m    -5.90145m
2.675                   -3.91221m    -2.33568m    -6.06263m
3.15                    -3.98029m     -2.3695m    -6.19167m
4.175                   -4.05813m    -2.40913m    -6.33695m
7.2                      -4.2026m    -2.49421m    -6.57188m

[GND Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                    -8.92209m    -7.91528m     -10.345m
-1.15                   -1.07995m    -1.16111m    -1.19732m
-1.025                  -701.576u    -830.597u    -758.793u
-950m                   -495.164u    -644.436u    -529.072u
-875m                    -315.67u    -470.646u    -359.803u
-800m                   -187.536u    -312.159u    -248.196u
-700m                   -89.8298u     -142.48u    -116.147u
-625m                   -40.1597u    -66.4677u     -50.275u
-550m                   -12.8804u    -26.3291u    -14.6789u
-450m                   -1.01075u     -4.5707u    -686.044n
0                       -24.8494p    -385.657p    -68.4378p
7.2                      923.751p     4.30159n     201.932p

[POWER Clamp]
| voltage                  I(typ)       I(min)       I(max)
-3.6                     21.6236m     21.6816m     22.6762m
-1.15                    2.51514m      3.3724m     2.37886m
-1.05                    1.76266m     2.63977m     1.58739m
-975m                    1.23369m     2.10681m     1.05166m
-925m                    911.958u     1.76197m     759.541u
-900m                    765.844u     1.59538m     647.255u
-825m                    422.667u     1.11258m     423.256u
-775m                    291.824u     814.057u     315.999u
-700m                    171.604u     423.379u     189.131u
-625m                    92.7562u     175.367u     98.1026u
-550m                    41.5837u     71.6305u     40.0111u
-450m                    7.92318u       20.49u     5.33174u
0                     5.77734e-24   7.1913e-23  1.75937e-24
7.2                             0            0            0

[Ramp]
| variable                    typ          min          max
dV/dt_r              119.24m/154.248p 70.5729m/235.644p 186.58m/115.537p
dV/dt_f              119.493m/130.194p 70.743m/207.147p 180.83m/95.3279p
R_load = 50

[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        1.00809n     16.8345n      2.5584n
451.5p                   27.1167u      24.367u     28.5154u
537.5p                  -277.418u    -184.641u    -69.6252u
557.5p                   154.255u    -66.9666u    -89.1243u
612.5p                     80.02u     3.11684u     403.254u
692.5p                   163.482u     34.0233u     40.0175u
827.5p                   30.6366u     35.6815u    -2.59178m
872.5p                  -274.528u     33.0878u    -4.02174m
902.5p                  -574.267u     31.7129u    -5.99929m
932.5p                  -889.683u     30.7983u    -10.2523m
952.5p                  -1.09976m     30.4764u    -11.7279m
962.5p                  -1.20513m     30.4059u    -11.7118m
972.5p                   -1.3116m     30.3968u    -11.0143m
987.5p                   -1.4762m      30.342u    -8.34129m
997.5p                  -1.59042m     30.4924u    -5.20794m
1.0025n                 -1.64908m     30.7415u    -3.15444m
1.0125n                 -1.77304m     30.9808u     2.09837m
1.0225n                 -1.90642m     31.2821u     9.17665m
1.0275n                 -1.97803m     31.3173u     13.5387m
1.0325n                 -2.05206m     31.6449u     18.5381m
1.0375n                 -2.13102m     31.7156u      24.264m
1.0425n                 -2.21334m     32.0687u     30.9771m
1.0525n                 -2.39413m     32.5524u     49.8832m
1.0575n                 -2.49367m     32.6927u     58.1002m
1.0725n                 -2.83212m     33.6946u     81.0092m
1.0825n                 -3.09904m     34.3493u     96.9021m
1.0925n                 -3.40457m      35.056u     113.467m
1.1025n                 -3.75439m     35.8109u     130.677m
1.1175n                 -4.39001m     36.9263u     157.419m
1.1375n                  -5.6812m     38.6511u     192.644m
1.1475n                  -6.5338m     39.5267u     209.275m
1.1525n                  -6.9524m     40.0394u      217.08m
1.1625n                 -7.70194m     40.8687u     231.793m
1.1725n                  -8.2899m     41.6206u     244.868m
1.1825n                 -8.68555m      42.233u     256.191m
1.1925n                 -8.85923m     42.6144u     265.787m
1.1975n                 -8.85234m     42.6142u     270.021m
1.2075n                 -8.62564m     42.3844u     277.278m
1.2175n                 -8.07979m     41.4816u     283.224m
1.2275n                 -7.16787m     39.6169u     288.062m
1.2425n                 -4.99892m     34.2929u     293.626m
1.2525n                 -2.93201m     28.4351u     296.486m
1.2625n                 -285.508u     20.3546u     298.804m
1.2725n                  3.02842m     9.78944u     300.685m
1.2825n                  7.12355m    -3.42089u     302.216m
1.2875n                  9.51642m    -11.0804u     302.896m
1.2925n                  12.1987m    -19.3328u     303.468m
1.2975n                  15.3176m    -28.3331u     304.028m
1.3025n                  19.4335m    -37.9114u     304.495m
1.3075n                  24.1742m    -48.2069u      304.96m
1.3375n                  45.8241m    -122.031u     306.911m
1.3525n                  57.0968m    -165.702u     307.547m
1.3675n                  68.9277m     -213.04u     308.078m
1.3875n                  85.5699m    -280.659u     308.606m
1.4225n                  115.535m    -408.177u     309.237m
1.4425n                  131.754m    -484.976u     309.502m
1.4525n                   139.27m    -524.286u     309.614m
1.4625n                  146.272m    -564.198u     309.716m
1.4775n                  155.677m     -625.27u     309.861m
1.4875n                  161.198m    -666.864u      309.94m
1.4975n                  166.114m    -709.275u     310.012m
1.5125n                  172.429m    -774.706u     310.101m
1.5225n                  175.974m    -819.788u      310.16m
1.5375n                  180.418m    -890.137u     310.247m
1.5525n                  183.998m    -964.577u      310.31m
1.5675n                  186.832m    -1.04425m      310.38m
1.5825n                  189.099m     -1.1306m     310.428m
1.6025n                  191.398m    -1.25911m     310.494m
1.6225n                  193.087m     -1.4076m     310.551m
1.6425n                  194.332m    -1.58213m       310.6m
1.6725n                  195.625m    -1.90804m     310.663m
1.7325n                  197.034m    -2.89797m     310.756m
1.8125n                  197.846m    -4.99498m     310.835m
1.8475n                  198.036m    -5.29018m     310.863m
1.8775n                  198.162m    -4.82042m     310.879m
1.9025n                  198.249m    -3.75474m     310.889m
1.9275n                  198.316m    -1.92331m     310.901m
1.9475n                  198.364m     208.812u     310.908m
1.9625n                  198.398m     2.27224m     310.911m
1.9775n                  198.424m     4.82033m     310.918m
1.9875n                  198.442m      6.8776m      310.92m
1.9975n                  198.458m     9.42657m     310.923m
2.0125n                  198.483m     14.0772m     310.925m
2.0575n                  198.539m     26.3014m     310.936m
2.0925n                  198.575m     36.6773m      310.94m
2.1225n                    198.6m     46.2533m     310.944m
2.1925n                  198.643m     69.4676m     310.951m
2.2225n                  198.657m     78.7383m     310.953m
2.2425n                  198.665m     84.3659m     310.955m
2.2575n                  198.669m     88.2321m     310.956m
2.2725n                  198.675m     91.7719m     310.956m
2.2875n                  198.679m      94.977m     310.958m
2.3075n                  198.685m     98.7393m     310.959m
2.3325n                  198.691m      102.67m     310.959m
2.3575n                  198.696m     105.837m     310.961m
2.3825n                  198.701m     108.356m     310.961m
2.4075n                  198.705m      110.34m     310.962m
2.4375n                  198.709m      112.16m     310.963m
2.4725n                  198.713m     113.696m     310.963m
2.5075n                  198.716m     114.773m     310.964m
2.5725n                  198.722m     115.997m     310.964m
2.6525n                  198.726m     116.744m     310.965m
2.7625n                  198.729m      117.19m     310.965m
2.9375n                  198.731m     117.445m     310.966m
3.5325n                  198.733m     117.607m     310.966m
6n                       198.733m     117.621m     310.966m

[Rising Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                         3.10084      2.88209      3.29862
497.5p                    3.10083      2.88206      3.29863
532.5p                    3.10113      2.88218      3.29923
542.5p                    3.10152      2.88231      3.29982
553.5p                    3.10183      2.88259      3.29947
567.5p                     3.1015      2.88276      3.29969
582.5p                    3.10153      2.88265      3.29948
647.5p                    3.10092      2.88247      3.29588
697.5p                    3.09991      2.88233      3.29472
722.5p                    3.09939      2.88224      3.29537
747.5p                    3.09892      2.88215      3.29812
762.5p                    3.09867      2.88209      3.30083
782.5p                    3.09839      2.88202      3.30556
802.5p                    3.09817      2.88195      3.31152
817.5p                    3.09803      2.88191      3.31681
832.5p                    3.09794      2.88186      3.32287
847.5p                    3.09795      2.88181      3.32984
862.5p                    3.09814      2.88176      3.33794
877.5p                    3.09857      2.88172      3.34752
887.5p                      3.099      2.88169      3.35495
897.5p                    3.09956      2.88166      3.36341
912.5p                    3.10065      2.88162      3.37787
922.5p                    3.10154      2.88159      3.38901
927.5p                    3.10204      2.88158      3.39533
937.5p                    3.10313      2.88155      3.40955
947.5p                    3.10436      2.88153      3.42568
957.5p                    3.10573       2.8815      3.44344
962.5p                    3.10646      2.88149      3.45289
972.5p                    3.10803      2.88146      3.47285
997.5p                    3.11255      2.88139      3.52537
1.0025n                   3.11357      2.88138      3.53528
1.0075n                   3.11462      2.88137      3.54451
1.0125n                   3.11572      2.88135      3.55271
1.0175n                   3.11685      2.88134      3.55956
1.0225n                   3.11803      2.88133      3.56479
1.0275n                   3.11926      2.88131       3.5684
1.0375n                   3.12185      2.88128       3.5738
1.0425n                   3.12323      2.88127      3.57539
1.0525n                   3.12615      2.88124      3.57687
1.0725n                    3.1328      2.88118      3.57789
1.0875n                   3.13866      2.88114      3.57819
1.1025n                   3.14545      2.88109      3.57859
1.1125n                   3.15058      2.88106       3.5789
1.1225n                   3.15623      2.88103       3.5793
1.1325n                   3.16237      2.88099      3.57981
1.1425n                   3.16897      2.88096      3.58045
1.1525n                   3.17612      2.88092      3.58125
1.1625n                   3.18391      2.88089      3.58223
1.1775n                   3.19673      2.88083      3.58402
1.1875n                   3.20596      2.88079       3.5854
1.1975n                   3.21569      2.88075      3.58688
1.2325n                   3.25104      2.88062      3.59185
1.2425n                   3.26023      2.88059      3.59303
1.2525n                   3.26822      2.88056      3.59405
1.2575n                   3.27159      2.88054      3.59451
1.2625n                   3.27448      2.88053      3.59494
1.2675n                   3.27684      2.88052      3.59533
1.2725n                    3.2787      2.88052       3.5957
1.2775n                   3.28011      2.88051      3.59603
1.2875n                   3.28253      2.88051      3.59662
1.2925n                   3.28344      2.88052      3.59689
1.3075n                   3.28466      2.88056      3.59754
1.3225n                   3.28524      2.88064      3.59806
1.3575n                   3.28567      2.88105      3.59883
1.3925n                   3.28604      2.88181      3.59927
1.4425n                   3.28741       2.8836      3.59959
1.4875n                   3.28997      2.88597      3.59974
1.5325n                   3.29323      2.88912      3.59983
1.5575n                   3.29484      2.89124      3.59986
1.5775n                   3.29592      2.89316      3.59989
1.5975n                   3.29681      2.89529       3.5999
1.6175n                   3.29751      2.89767      3.59992
1.6375n                   3.29807      2.90035      3.59993
1.6525n                    3.2984      2.90258      3.59994
1.6675n                   3.29867      2.90503      3.59995
1.6825n                    3.2989      2.90774      3.59995
1.7075n                   3.29919      2.91289      3.59996
1.7325n                   3.29939      2.91895      3.59997
1.7475n                   3.29949      2.92302      3.59997
1.7625n                   3.29957      2.92739      3.59998
1.7875n                   3.29967      2.93529      3.59998
1.8075n                   3.29974      2.94218      3.59998
1.8275n                   3.29979      2.94953      3.59998
1.8725n                   3.29986      2.96678      3.59999
1.8875n                   3.29988      2.97223      3.59999
1.9025n                    3.2999      2.97722      3.59999
1.9175n                   3.29991      2.98154      3.59999
1.9275n                   3.29992      2.98395      3.59999
1.9375n                   3.29992      2.98594      3.59999
1.9525n                   3.29993      2.98813      3.59999
1.9625n                   3.29994      2.98914      3.59999
1.9775n                   3.29995      2.99032      3.59999
1.9975n                   3.29995      2.99113          3.6
2.0375n                   3.29997      2.99169          3.6
2.1475n                   3.29999      2.99205          3.6
2.2075n                   3.29999      2.99267          3.6
2.2625n                   3.29999      2.99376          3.6
2.3925n                       3.3      2.99708          3.6
2.4775n                       3.3      2.99852          3.6
2.5675n                       3.3      2.99931          3.6
2.6825n                       3.3      2.99975          3.6
3.0875n                       3.3      2.99999          3.6
6n                            3.3            3          3.6

[Falling Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time                     V(typ)       V(min)       V(max)
0                        198.733m     117.621m     310.966m
517.5p                   198.734m     117.628m     310.959m
553.5p                    198.67m     117.611m     310.623m
572.5p                   198.513m     117.567m      311.66m
612.5p                   199.387m     117.553m     314.134m
637.5p                   199.987m     117.703m     314.422m
657.5p                   200.281m     117.833m     313.453m
682.5p                   200.527m     118.039m     310.631m
707.5p                   200.551m     118.175m       306.1m
732.5p                   200.307m     118.273m      299.83m
747.5p                   200.027m     118.316m     295.099m
762.5p                   199.644m     118.347m     289.442m
777.5p                   199.162m     118.368m     282.564m
787.5p                   198.787m     118.378m     277.077m
797.5p                   198.371m     118.385m     270.642m
807.5p                   197.914m     118.389m     262.996m
817.5p                   197.418m     118.389m     253.917m
822.5p                   197.156m     118.388m     248.965m
827.5p                   196.884m     118.386m     243.349m
832.5p                   196.602m     118.383m     236.802m
837.5p                   196.311m     118.379m     229.357m
842.5p                    196.01m     118.374m     220.964m
847.5p                     195.7m     118.368m     211.744m
857.5p                   195.051m     118.354m     191.489m
872.5p                   194.005m     118.325m     159.563m
882.5p                   193.258m     118.301m     138.887m
892.5p                   192.469m     118.274m     119.382m
902.5p                   191.635m     118.242m     101.361m
912.5p                   190.754m     118.207m     84.9557m
917.5p                   190.294m     118.188m     77.3748m
927.5p                   189.334m     118.146m     63.4764m
937.5p                   188.316m     118.101m     51.3118m
947.5p                   187.234m     118.052m     40.9299m
957.5p                    186.08m         118m     32.3332m
967.5p                   184.846m     117.943m     25.4445m
977.5p                   183.521m     117.883m      20.095m
987.5p                   182.093m      117.82m     16.0158m
1.0025n                  179.725m     117.719m     11.1127m
1.0125n                  177.969m     117.647m     7.07613m
1.0175n                   177.03m      117.61m     6.13724m
1.0325n                  173.929m     117.494m     4.85077m
1.0475n                   170.32m     117.372m     3.72992m
1.0675n                    164.5m     117.199m     2.80833m
1.0775n                  161.061m     117.109m     2.46892m
1.0875n                  157.213m     117.016m     2.18807m
1.1025n                  150.666m     116.871m     1.88167m
1.1125n                  145.838m     116.772m     1.69533m
1.1275n                  137.431m     116.619m     1.44478m
1.1375n                  130.933m     116.515m     1.32048m
1.1525n                   120.03m     116.354m     1.17879m
1.2025n                  80.2921m     115.783m     812.291u
1.2175n                  68.8696m     115.602m     724.964u
1.2275n                  61.6202m      115.48m     679.161u
1.2425n                  51.4174m     115.291m     625.741u
1.2575n                  42.1398m     115.099m     562.553u
1.2725n                  33.9032m     114.902m      521.07u
1.2825n                  29.0393m     114.768m     491.068u
1.2925n                  24.7028m     114.632m     463.119u
1.3075n                  19.2019m     114.424m     418.188u
1.3225n                  14.8581m     114.211m     389.836u
1.3375n                  11.5075m     113.993m     352.447u
1.3675n                  6.01636m     113.539m     298.091u
1.3775n                  4.59297m     113.382m     282.081u
1.4175n                  2.63215m     112.723m     226.749u
1.4775n                  1.30246m      111.62m     164.322u
1.5725n                   549.98u     109.455m     102.229u
1.6325n                  360.293u      107.67m     74.9595u
1.6875n                  256.878u     105.577m     54.5532u
1.7375n                  193.862u     103.104m     42.0507u
1.7775n                   156.49u     100.558m      34.151u
1.8175n                  127.136u      97.305m     27.7363u
1.8525n                  106.512u     93.6863m     24.3193u
1.8825n                  91.6171u     89.8776m     20.8796u
1.9125n                  78.9113u      85.385m       17.93u
1.9375n                  69.6452u     81.0622m     14.8509u
1.9625n                   61.663u     76.0545m      13.917u
1.9825n                   55.902u     71.5822m     12.5777u
2.0075n                  49.3958u     65.5579m     10.3069u
2.0925n                  32.7133u     43.7503m     7.22249u
2.1325n                  26.9486u     33.9506m     5.90802u
2.1525n                  24.4623u     29.3768m      5.3444u
2.1725n                  22.2069u     25.0839m     4.83519u
2.1925n                  20.1608u     21.1168m      4.3751u
2.2075n                  18.7111u     18.3819m     3.60633u
2.2275n                  16.9871u     15.0891m     3.24441u
2.2425n                  15.8361u     12.9019m     3.40957u
2.2625n                  14.3793u     10.3722m     3.08677u
2.2825n                   13.057u     8.26951m       2.795u
2.3075n                   11.544u     6.15927m     2.12142u
2.3375n                  9.98829u     4.12622m     1.80743u
2.3625n                  8.87933u     2.72846m     1.88232u
2.3825n                   8.0638u      2.0636m     1.70606u
2.4375n                   6.1668u     1.20713m     1.05524u
2.5175n                  4.19372u     628.906u     682.141n
2.6325n                  2.42151u     275.454u      510.68n
2.7975n                   1.0884u     96.1221u     138.378n
6n                       1.02203n     16.8902n     2.66812n

[Falling Waveform]
R_fixture = 50
V_fixture = 3.3
V_fixture_min = 3
V_fixture_max = 3.6
| time                     V(typ)       V(min)       V(max)
0                             3.3            3          3.6
537.5p                    3.30004      3.00003      3.60007
551.5p                    3.30007      3.00005      3.59971
577.5p                    3.29972      3.00003      3.59933
607.5p                    3.29966      2.99988      3.59962
717.5p                    3.30014      2.99992      3.60252
757.5p                    3.30039      2.99996      3.60416
777.5p                    3.30051      2.99998      3.60564
792.5p                     3.3006      2.99999       3.6074
807.5p                    3.30068            3      3.61003
827.5p                    3.30079      3.00001      3.61484
832.5p                    3.30082      3.00002      3.61521
837.5p                    3.30084      3.00002      3.61483
842.5p                    3.30087      3.00002       3.6135
847.5p                     3.3009      3.00003      3.61104
852.5p                    3.30093      3.00003      3.60736
857.5p                    3.30096      3.00004      3.60236
862.5p                    3.30098      3.00004      3.59605
867.5p                    3.30101      3.00005      3.58847
872.5p                    3.30104      3.00005      3.57971
877.5p                    3.30107      3.00005      3.56986
882.5p                     3.3011      3.00006      3.55908
887.5p                    3.30113      3.00006      3.54752
897.5p                     3.3012      3.00007      3.52276
917.5p                    3.30135      3.00009        3.472
927.5p                    3.30143       3.0001      3.44859
932.5p                    3.30148       3.0001      3.43779
937.5p                    3.30153       3.0001      3.42764
942.5p                    3.30158      3.00011      3.41818
947.5p                    3.30163      3.00011      3.40939
957.5p                    3.30175      3.00012      3.39366
967.5p                    3.30188      3.00013      3.38005
977.5p                    3.30203      3.00014       3.3681
987.5p                     3.3022      3.00014      3.35735
997.5p                     3.3024      3.00015      3.34746
1.0075n                   3.30263      3.00016      3.33825
1.0175n                    3.3029      3.00017      3.32991
1.0275n                   3.30321      3.00017      3.32311
1.0425n                    3.3038      3.00018      3.31557
1.0525n                   3.30427      3.00019      3.30985
1.0575n                   3.30454      3.00019      3.30819
1.0775n                   3.30582       3.0002      3.30543
1.1175n                   3.30919      3.00022      3.30249
1.1275n                   3.30935      3.00023      3.30205
1.1375n                   3.30875      3.00023      3.30167
1.1475n                   3.30714      3.00024      3.30135
1.1525n                   3.30588      3.00024      3.30125
1.1625n                   3.30235      3.00025      3.30099
1.1675n                   3.30006      3.00025      3.30084
1.1725n                   3.29739      3.00025      3.30076
1.1825n                   3.29097      3.00026      3.30056
1.1875n                   3.28722      3.00026      3.30044
1.1975n                   3.27872      3.00026      3.30028
1.2025n                   3.27402      3.00026      3.30023
1.2125n                   3.26383      3.00027      3.30009
1.2275n                   3.24709      3.00028      3.29988
1.2525n                   3.21774      3.00029      3.29965
1.2625n                   3.20638      3.00029      3.29957
1.2725n                   3.19561       3.0003      3.29949
1.2825n                    3.1856       3.0003      3.29942
1.2925n                   3.17645      3.00031      3.29936
1.2975n                   3.17221      3.00031      3.29931
1.3075n                   3.16435      3.00031      3.29926
1.3225n                   3.15404      3.00032      3.29919
1.3375n                    3.1452      3.00033      3.29912
1.3575n                   3.13508      3.00034      3.29904
1.3825n                   3.12415      3.00036      3.29897
1.3975n                   3.11854      3.00037      3.29892
1.4225n                   3.11099      3.00039      3.29887
1.4325n                   3.10885       3.0004      3.29885
1.4425n                   3.10767      3.00041      3.29883
1.4625n                   3.10599      3.00043       3.2988
1.4925n                    3.1043      3.00047      3.29876
1.5325n                   3.10297      3.00053      3.29872
1.5875n                   3.10202      3.00064      3.29868
1.6825n                   3.10134      3.00097      3.29865
1.7575n                   3.10111      3.00148      3.29863
1.8325n                   3.10099      3.00244      3.29863
1.9175n                   3.10092      3.00431      3.29862
1.9375n                   3.10091      3.00457      3.29862
1.9575n                    3.1009      3.00442      3.29862
1.9725n                   3.10089      3.00393      3.29862
1.9875n                   3.10089      3.00301      3.29862
2.0025n                   3.10088      3.00158      3.29862
2.0125n                   3.10088      3.00032      3.29862
2.0225n                   3.10088      2.99878      3.29862
2.0375n                   3.10088      2.99593      3.29862
2.0475n                   3.10087      2.99367      3.29862
2.0575n                   3.10087      2.99113      3.29862
2.0675n                   3.10087      2.98829      3.29862
2.0775n                   3.10087      2.98519      3.29862
2.0925n                   3.10086      2.98008      3.29862
2.1125n                   3.10086      2.97251      3.29862
2.1325n                   3.10086      2.96431      3.29862
2.1825n                   3.10086      2.94315      3.29862
2.1975n                   3.10085      2.93717      3.29862
2.2125n                   3.10085      2.93155      3.29862
2.2275n                   3.10085      2.92636      3.29862
2.2425n                   3.10085      2.92163      3.29862
2.2575n                   3.10085      2.91736      3.29862
2.2775n                   3.10085      2.91234      3.29862
2.3025n                   3.10085      2.90701      3.29862
2.3175n                   3.10085      2.90424      3.29862
2.3325n                   3.10085      2.90172      3.29862
2.3675n                   3.10085      2.89658      3.29862
2.4075n                   3.10085      2.89141      3.29862
2.4275n                   3.10085      2.88921      3.29862
2.4475n                   3.10085      2.88756      3.29862
2.4725n                   3.10085      2.88636      3.29862
2.5075n                   3.10085      2.88526      3.29862
2.5725n                   3.10085      2.88392      3.29862
2.6525n                   3.10085        2.883      3.29862
2.7525n                   3.10084      2.88246      3.29862
2.8925n                   3.10084       2.8822      3.29862
6n                        3.10084      2.88209      3.29862

[End]
