Predicted against simulated Gm
==============================

.. Written by laura report (laura/report.tcl) from the runs named below. Run it again rather than editing this file.

LAURA's model puts each input device on the square law, g_m = sqrt(2 I K), with its threshold at its own body-to-source voltage, and each degeneration device on the triode law with the bulk-charge factor on its Vds^2 term. It solves every pair at each Vid and sums pairs A, B and C. K, Vth0, gamma and phiF come from fits of drain current at a ladder of levels (current for an input device, conductance for a triode device), and each device takes the fit at its own level at Vid = 0. The model is fed the bias that the schematic's operating point gives: the tail currents, VC and the two well voltages. It is compared with the dc bench on the schematic of gm_cell.

Runs
----

Commit d7c7b9e, schematic netlists cells/gm_core.spice and cells/gm_cell.spice, 36 ngspice runs in build/prediction: one dc run with and one without the shift (the shifted-well inputs moved to VB_REF) at each corner and at codes 0, 8 and 15, one fit run a corner, and one .ac run at tt and CODE 8.

Gm and range
------------

The device gm error is the worst of the six input devices. The curve gap is the largest difference of the model's Gm(Vid) from the bench's over Vid within +-0.25 V, against the bench's Gm(0). Ranges are at +-5 % of each curve's own Gm(0).

=======  ====  =================  ==================  ================  =============  ===========  =================  ===============  =======================  =====================
corner   code  device gm error %  Gm(0) ngspice uA/V  Gm(0) model uA/V  Gm(0) error %  curve gap %  range ngspice Vpp  range model Vpp  range no shift, ngspice  range no shift, model
=======  ====  =================  ==================  ================  =============  ===========  =================  ===============  =======================  =====================
tt       0     +3.2 (M2A)         41.46               40.81             -1.6           -10.8        0.211              0.533            0.193                    0.532                
tt       8     +2.8 (M2A)         73.24               72.05             -1.6           -3.9         0.785              0.702            0.769                    0.701                
tt       15    +2.0 (M2A)         94.45               93.82             -0.7           -1.9         0.981              0.812            0.998                    0.815                
ss_cold  0     +2.6 (M1C)         41.61               40.45             -2.8           -14.6        0.200              0.459            0.186                    0.458                
ss_cold  8     +2.0 (M2A)         76.56               74.31             -2.9           -5.8         0.753              0.591            0.718                    0.590                
ss_cold  15    +1.1 (M2A)         100.23              97.35             -2.9           -5.0         0.958              0.679            0.935                    0.681                
ss_hot   0     +3.6 (M2A)         39.30               38.89             -1.0           -7.8         0.805              0.591            0.779                    0.589                
ss_hot   8     +4.2 (M2A)         65.40               64.25             -1.8           -3.1         0.822              0.793            0.811                    0.798                
ss_hot   15    +4.6 (M2A)         79.57               78.64             -1.2           -2.1         1.187              0.907            1.209                    0.945                
ff_cold  0     +1.9 (M2A)         41.56               40.54             -2.4           -18.1        0.140              0.458            0.139                    0.458                
ff_cold  8     +1.8 (M2A)         79.65               77.80             -2.3           -6.3         0.804              0.588            0.769                    0.588                
ff_cold  15    +1.0 (M2A)         106.26              103.72            -2.4           -4.5         0.892              0.678            0.872                    0.679                
ff_hot   0     +2.7 (M2A)         39.95               39.76             -0.5           -9.8         0.208              0.591            0.191                    0.590                
ff_hot   8     +2.8 (M2A)         69.38               68.79             -0.9           -3.0         0.848              0.792            0.835                    0.791                
ff_hot   15    +2.4 (M2A)         88.91               90.20             +1.4           +1.5         0.983              0.926            0.998                    0.930                
=======  ====  =================  ==================  ================  =============  ===========  =================  ===============  =======================  =====================

Device gm
---------

sqrt(2 I K) of each input device at its operating-point current, against ngspice's gm (all units of the device summed).

=======  ====  ======  ======  ================  ===============  =======
corner   code  device  I uA    sqrt(2 I K) uA/V  ngspice gm uA/V  error %
=======  ====  ======  ======  ================  ===============  =======
tt       0     M1A     5.674   130.19            126.61           +2.8   
tt       0     M2A     5.916   135.23            130.97           +3.2   
tt       0     M1B     5.916   135.23            130.97           +3.2   
tt       0     M2B     5.674   130.19            126.61           +2.8   
tt       0     M1C     2.895   65.30             63.98            +2.1   
tt       0     M2C     2.895   65.30             63.98            +2.1   
tt       8     M1A     11.039  238.28            233.51           +2.0   
tt       8     M2A     11.885  254.30            247.32           +2.8   
tt       8     M1B     11.885  254.30            247.32           +2.8   
tt       8     M2B     11.039  238.28            233.51           +2.0   
tt       8     M1C     5.721   121.36            119.12           +1.9   
tt       8     M2C     5.721   121.36            119.12           +1.9   
tt       15    M1A     15.566  318.77            316.57           +0.7   
tt       15    M2A     17.160  347.12            340.36           +2.0   
tt       15    M1B     17.160  347.12            340.36           +2.0   
tt       15    M2B     15.566  318.77            316.57           +0.7   
tt       15    M1C     8.160   163.75            162.56           +0.7   
tt       15    M2C     8.160   163.75            162.56           +0.7   
ss_cold  0     M1A     5.260   142.03            139.41           +1.9   
ss_cold  0     M2A     5.493   147.77            144.61           +2.2   
ss_cold  0     M1B     5.493   147.77            144.61           +2.2   
ss_cold  0     M2B     5.260   142.03            139.41           +1.9   
ss_cold  0     M1C     2.685   71.68             69.89            +2.6   
ss_cold  0     M2C     2.685   71.68             69.89            +2.6   
ss_cold  8     M1A     10.226  257.77            254.34           +1.3   
ss_cold  8     M2A     11.081  276.98            271.59           +2.0   
ss_cold  8     M1B     11.081  276.98            271.59           +2.0   
ss_cold  8     M2B     10.226  257.77            254.34           +1.3   
ss_cold  8     M1C     5.314   131.16            129.08           +1.6   
ss_cold  8     M2C     5.314   131.16            129.08           +1.6   
ss_cold  15    M1A     14.380  345.55            342.73           +0.8   
ss_cold  15    M2A     16.027  377.28            373.19           +1.1   
ss_cold  15    M1B     16.027  377.28            373.19           +1.1   
ss_cold  15    M2B     14.380  345.55            342.73           +0.8   
ss_cold  15    M1C     7.575   176.64            175.58           +0.6   
ss_cold  15    M2C     7.575   176.64            175.58           +0.6   
ss_hot   0     M1A     5.554   110.14            107.41           +2.5   
ss_hot   0     M2A     5.996   118.25            114.12           +3.6   
ss_hot   0     M1B     5.996   118.25            114.12           +3.6   
ss_hot   0     M2B     5.554   110.14            107.41           +2.5   
ss_hot   0     M1C     2.883   56.54             55.43            +2.0   
ss_hot   0     M2C     2.883   56.54             55.43            +2.0   
ss_hot   8     M1A     10.624  200.81            196.98           +1.9   
ss_hot   8     M2A     12.169  226.87            217.75           +4.2   
ss_hot   8     M1B     12.169  226.87            217.75           +4.2   
ss_hot   8     M2B     10.624  200.81            196.98           +1.9   
ss_hot   8     M1C     5.681   105.77            103.92           +1.8   
ss_hot   8     M2C     5.681   105.77            103.92           +1.8   
ss_hot   15    M1A     14.750  267.34            264.99           +0.9   
ss_hot   15    M2A     17.752  314.51            300.56           +4.6   
ss_hot   15    M1B     17.752  314.51            300.56           +4.6   
ss_hot   15    M2B     14.750  267.34            264.99           +0.9   
ss_hot   15    M1C     8.086   143.11            142.31           +0.6   
ss_hot   15    M2C     8.086   143.11            142.31           +0.6   
ff_cold  0     M1A     5.704   153.33            150.59           +1.8   
ff_cold  0     M2A     5.828   156.31            153.33           +1.9   
ff_cold  0     M1B     5.828   156.31            153.33           +1.9   
ff_cold  0     M2B     5.704   153.33            150.59           +1.8   
ff_cold  0     M1C     2.881   76.21             74.81            +1.9   
ff_cold  0     M2C     2.881   76.21             74.81            +1.9   
ff_cold  8     M1A     11.207  281.14            276.93           +1.5   
ff_cold  8     M2A     11.673  291.37            286.27           +1.8   
ff_cold  8     M1B     11.673  291.37            286.27           +1.8   
ff_cold  8     M2B     11.207  281.14            276.93           +1.5   
ff_cold  8     M1C     5.713   140.34            138.25           +1.5   
ff_cold  8     M2C     5.713   140.34            138.25           +1.5   
ff_cold  15    M1A     15.911  377.24            375.73           +0.4   
ff_cold  15    M2A     16.803  395.92            392.09           +1.0   
ff_cold  15    M1B     16.803  395.92            392.09           +1.0   
ff_cold  15    M2B     15.911  377.24            375.73           +0.4   
ff_cold  15    M1C     8.165   188.91            188.27           +0.3   
ff_cold  15    M2C     8.165   188.91            188.27           +0.3   
ff_hot   0     M1A     5.973   117.92            115.31           +2.3   
ff_hot   0     M2A     6.206   122.10            118.84           +2.7   
ff_hot   0     M1B     6.206   122.10            118.84           +2.7   
ff_hot   0     M2B     5.973   117.92            115.31           +2.3   
ff_hot   0     M1C     3.043   59.93             58.45            +2.5   
ff_hot   0     M2C     3.043   59.93             58.45            +2.5   
ff_hot   8     M1A     11.628  218.68            214.61           +1.9   
ff_hot   8     M2A     12.423  231.87            225.50           +2.8   
ff_hot   8     M1B     12.423  231.87            225.50           +2.8   
ff_hot   8     M2B     11.628  218.68            214.61           +1.9   
ff_hot   8     M1C     6.004   111.82            109.69           +1.9   
ff_hot   8     M2C     6.004   111.82            109.69           +1.9   
ff_hot   15    M1A     16.419  294.21            292.67           +0.5   
ff_hot   15    M2A     17.895  318.57            311.14           +2.4   
ff_hot   15    M1B     17.895  318.57            311.14           +2.4   
ff_hot   15    M2B     16.419  294.21            292.67           +0.5   
ff_hot   15    M1C     8.561   151.57            150.39           +0.8   
ff_hot   15    M2C     8.561   151.57            150.39           +0.8   
=======  ====  ======  ======  ================  ===============  =======

Gm against frequency
--------------------

Small-signal Gm at tt and CODE 8, from the .ac run with the outputs held and from the model with the charges of each pair's source nodes and of the input devices' drains taken from the operating point.

============  =================  =================  ==============  ===============  ===============  ============
frequency Hz  |Gm| ngspice uA/V  phase ngspice deg  rise ngspice %  |Gm| model uA/V  phase model deg  rise model %
============  =================  =================  ==============  ===============  ===============  ============
1e+05         73.23              -0.0               +0.00           72.06            -0.0             +0.00       
1e+06         73.23              -0.1               +0.00           72.06            -0.1             +0.00       
3.16e+06      73.24              -0.2               +0.01           72.06            -0.2             +0.01       
1e+07         73.31              -0.6               +0.11           72.13            -0.7             +0.10       
2e+07         73.55              -1.3               +0.44           72.34            -1.4             +0.39       
3.16e+07      74.04              -2.0               +1.10           72.76            -2.2             +0.98       
1e+08         80.90              -7.2               +10.47          78.90            -7.4             +9.49       
============  =================  =================  ==============  ===============  ===============  ============

Fits
----

One unit of each size group, fitted at each level over a factor of two around it, at Vsb from -0.3 to 0.9 V.

=======  =======  =======  ========  ======  ===========  ======  ===============
corner   group    level    K uA/V^2  Vth0 V  gamma V^0.5  phiF V  body fit rms mV
=======  =======  =======  ========  ======  ===========  ======  ===============
tt       input    0.25 uA  73.12     0.3994  0.426        0.328   0.46           
tt       input    0.5 uA   140.7     0.4264  0.423        0.335   0.51           
tt       input    1 uA     264       0.4536  0.420        0.343   0.37           
tt       input    2 uA     480.8     0.4805  0.425        0.363   0.30           
tt       input    4 uA     829.8     0.5064  0.423        0.370   0.42           
tt       input    8 uA     1305      0.5306  0.418        0.370   0.27           
tt       input    16 uA    1826      0.5510  0.422        0.388   0.36           
tt       centre   0.25 uA  68.28     0.4266  0.432        0.353   0.47           
tt       centre   0.5 uA   127.2     0.4538  0.429        0.363   0.40           
tt       centre   1 uA     233.9     0.4810  0.427        0.373   0.33           
tt       centre   2 uA     404.2     0.5070  0.426        0.383   0.34           
tt       centre   4 uA     631.8     0.5310  0.424        0.388   0.26           
tt       centre   8 uA     875       0.5512  0.427        0.403   0.27           
tt       centre   16 uA    1055      0.5655  0.431        0.417   0.26           
tt       degen_a  2.5 uS   39.31     0.5111  0.466        0.445   0.18           
tt       degen_a  5 uS     58.25     0.5403  0.465        0.460   0.16           
tt       degen_a  10 uS    72.1      0.5633  0.465        0.485   0.15           
tt       degen_a  20 uS    72.16     0.5619  0.463        0.505   0.21           
tt       degen_a  40 uS    64.25     0.5090  0.371        0.375   0.29           
ss_cold  input    0.25 uA  109.6     0.4944  0.408        0.318   0.38           
ss_cold  input    0.5 uA   202.3     0.5155  0.407        0.325   0.40           
ss_cold  input    1 uA     368.1     0.5373  0.405        0.330   0.42           
ss_cold  input    2 uA     649.7     0.5589  0.409        0.343   0.46           
ss_cold  input    4 uA     1109      0.5805  0.407        0.343   0.41           
ss_cold  input    8 uA     1735      0.6007  0.406        0.343   0.39           
ss_cold  input    16 uA    2412      0.6179  0.410        0.353   0.37           
ss_cold  centre   0.25 uA  99.36     0.5164  0.413        0.340   0.41           
ss_cold  centre   0.5 uA   182.3     0.5381  0.412        0.345   0.47           
ss_cold  centre   1 uA     316.3     0.5601  0.416        0.360   0.38           
ss_cold  centre   2 uA     531.8     0.5818  0.413        0.358   0.36           
ss_cold  centre   4 uA     830.9     0.6020  0.414        0.360   0.36           
ss_cold  centre   8 uA     1143      0.6197  0.414        0.363   0.41           
ss_cold  centre   16 uA    1397      0.6331  0.413        0.363   0.34           
ss_cold  degen_a  2.5 uS   48.65     0.5825  0.452        0.420   0.30           
ss_cold  degen_a  5 uS     72.72     0.6065  0.451        0.425   0.24           
ss_cold  degen_a  10 uS    92.29     0.6273  0.452        0.435   0.25           
ss_cold  degen_a  20 uS    98.79     0.6367  0.443        0.425   0.21           
ss_cold  degen_a  40 uS    94.26     0.6210  0.402        0.383   0.19           
ss_hot   input    0.25 uA  53.38     0.3465  0.438        0.325   0.42           
ss_hot   input    0.5 uA   101.9     0.3785  0.431        0.328   0.51           
ss_hot   input    1 uA     194.1     0.4110  0.431        0.343   0.42           
ss_hot   input    2 uA     360.9     0.4432  0.430        0.358   0.30           
ss_hot   input    4 uA     638.2     0.4739  0.432        0.378   0.45           
ss_hot   input    8 uA     1027      0.5022  0.437        0.403   0.36           
ss_hot   input    16 uA    1460      0.5262  0.438        0.420   0.29           
ss_hot   centre   0.25 uA  51.49     0.3796  0.442        0.353   0.45           
ss_hot   centre   0.5 uA   95.79     0.4119  0.439        0.365   0.29           
ss_hot   centre   1 uA     176.9     0.4441  0.436        0.378   0.36           
ss_hot   centre   2 uA     313.7     0.4749  0.440        0.400   0.13           
ss_hot   centre   4 uA     501.9     0.5029  0.441        0.417   0.19           
ss_hot   centre   8 uA     705       0.5265  0.441        0.432   0.21           
ss_hot   centre   16 uA    851.9     0.5426  0.445        0.460   0.20           
ss_hot   degen_a  2.5 uS   32.29     0.4896  0.479        0.465   0.24           
ss_hot   degen_a  5 uS     46.94     0.5239  0.481        0.500   0.16           
ss_hot   degen_a  10 uS    55.6      0.5465  0.484        0.562   0.12           
ss_hot   degen_a  20 uS    51.48     0.5227  0.483        0.620   0.27           
ss_hot   degen_a  40 uS    41.63     0.3823  0.550        0.800   4.95           
ff_cold  input    0.25 uA  109.6     0.4628  0.409        0.323   0.37           
ff_cold  input    0.5 uA   202.5     0.4838  0.408        0.330   0.38           
ff_cold  input    1 uA     369.3     0.5055  0.404        0.328   0.32           
ff_cold  input    2 uA     654.2     0.5273  0.404        0.335   0.47           
ff_cold  input    4 uA     1122      0.5486  0.407        0.345   0.40           
ff_cold  input    8 uA     1749      0.5688  0.410        0.353   0.26           
ff_cold  input    16 uA    2446      0.5866  0.410        0.355   0.35           
ff_cold  centre   0.25 uA  99.07     0.4839  0.408        0.333   0.36           
ff_cold  centre   0.5 uA   178.4     0.5056  0.411        0.348   0.33           
ff_cold  centre   1 uA     318.1     0.5278  0.410        0.353   0.42           
ff_cold  centre   2 uA     537.5     0.5496  0.407        0.350   0.40           
ff_cold  centre   4 uA     837.5     0.5698  0.410        0.355   0.30           
ff_cold  centre   8 uA     1167      0.5875  0.412        0.360   0.32           
ff_cold  centre   16 uA    1439      0.6012  0.413        0.365   0.33           
ff_cold  degen_a  2.5 uS   50.21     0.5436  0.453        0.422   0.32           
ff_cold  degen_a  5 uS     76.42     0.5675  0.451        0.425   0.31           
ff_cold  degen_a  10 uS    99.84     0.5892  0.448        0.425   0.27           
ff_cold  degen_a  20 uS    109.4     0.6011  0.443        0.422   0.22           
ff_cold  degen_a  40 uS    106       0.5915  0.412        0.388   0.19           
ff_hot   input    0.25 uA  53.13     0.3137  0.443        0.335   0.42           
ff_hot   input    0.5 uA   101.6     0.3455  0.441        0.348   0.29           
ff_hot   input    1 uA     193.7     0.3780  0.437        0.358   0.28           
ff_hot   input    2 uA     361.8     0.4101  0.439        0.378   0.31           
ff_hot   input    4 uA     644       0.4415  0.435        0.383   0.27           
ff_hot   input    8 uA     1046      0.4703  0.431        0.390   0.27           
ff_hot   input    16 uA    1503      0.4944  0.435        0.415   0.18           
ff_hot   centre   0.25 uA  51.31     0.3460  0.445        0.360   0.31           
ff_hot   centre   0.5 uA   97.41     0.3782  0.438        0.363   0.28           
ff_hot   centre   1 uA     180.2     0.4106  0.434        0.373   0.25           
ff_hot   centre   2 uA     316.9     0.4415  0.440        0.400   0.13           
ff_hot   centre   4 uA     507.2     0.4697  0.442        0.420   0.16           
ff_hot   centre   8 uA     719.1     0.4937  0.443        0.438   0.28           
ff_hot   centre   16 uA    884.2     0.5105  0.445        0.460   0.21           
ff_hot   degen_a  2.5 uS   33.49     0.4489  0.481        0.468   0.23           
ff_hot   degen_a  5 uS     49.52     0.4834  0.482        0.495   0.13           
ff_hot   degen_a  10 uS    60.54     0.5088  0.482        0.542   0.10           
ff_hot   degen_a  20 uS    57.73     0.4946  0.490        0.625   0.29           
ff_hot   degen_a  40 uS    48.16     0.3862  0.442        0.673   2.04           
=======  =======  =======  ========  ======  ===========  ======  ===============
