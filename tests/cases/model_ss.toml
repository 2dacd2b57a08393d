# written by the model bench's fit at corner ss, which make model-parameters copies into tests/cases
corner = "ss"
resistor         = 600.0
c_series         = 2.6400000000000005e-12
c_shunt          = 2.64e-13
acquisition_up   = 0.0004137416333333255
acquisition_down = -0.0004126923000000264
tracking_up      = 5.2407066666676494e-05
tracking_down    = -5.26304000000403e-05
pump_delay       = 5e-10
detector_offset  = -3.534842749957541e-13
detector_noise   = 4.0274460144479614e-13
transfer_slope   = 0.0
injection_offset = 0.0
window_shift     = 0.0
reference_jitter = 2.3224871414354826e-13
ring_white       = 5.385448415974417e-13
ring_flicker     = 6.275883093276828e-30
fine_white       = 9.948735734461881e-15
fine_flicker     = 3.702561436510574e-10
ring_table = [
  [2183336242.769645, 1533164302.3294647, -1079100763.0788403],
  [2280935465.4822106, 1500433198.274263, -1053372218.7389723],
  [2376466658.8460937, 1468739342.8107162, -1028543349.8101147],
  [2469994862.8027754, 1438039359.9845085, -1004573045.7938064],
  [2561582418.239292, 1408292118.1150584, -981422501.6809939],
  [2651289105.558155, 1379458591.8591566, -959055065.4101843],
  [2739172274.7970376, 1351501734.0664632, -937436096.9145671],
  [2825286967.893365, 1324386356.6403491, -916532837.7687887],
  [2909686033.6415286, 1298079019.6879923, -896314290.5357345],
  [2992420235.8472357, 1272547928.3068323, -876751107.0018505],
  [3073538355.144033, 1247762836.4120836, -857815484.5620471],
  [3153087284.9011917, 1223694957.0615928, -839481070.0873027],
  [3231112121.6190624, 1200316878.7809641, -821722870.6626713],
  [3307656250.1781044, 1177602487.4345357, -804517170.6449596],
  [3382761424.2801857, 1155526893.2259586, -787841454.5353479],
  [3456467842.3955154, 1134066362.4470592, -771674335.206717],
  [3528814219.5054812, 1113198253.6250606, -755995487.0673043],
  [3599837854.910405, 1092900957.7473996, -740785583.7776647],
  [3669574696.351747, 1073153842.2688975, -726026240.1708022],
  [3738059400.680379, 1053937198.6304944, -711699958.0571893],
  [3805325391.2860255, 1035232193.0397921, -697790075.6186925],
  [3871404912.48784, 1017020820.2838919, -684280720.1265069],
  [3936329081.072076, 999285860.3628134, -671156763.7353426],
  [4000127935.149891, 982010837.7483644, -658403782.1265388],
  [4062830480.4964943, 965179983.0882384, -646008015.7960725],
  [4124464734.521832, 948778197.1891799, -633956333.7951477],
  [4185057768.0127816, 932791017.1253433, -622236199.7459579],
  [4244635744.777612, 917204584.3298446, -610835639.9753336],
  [4303223959.314605, 902005614.5378758, -599743213.6149833],
  [4360846872.618814, 887181369.4596566, -588947984.5306429],
  [4417528146.233437, 872719630.0702636, -578439494.9559119],
  [4473290674.645374, 858608671.4119111, -568207740.712615],
]
