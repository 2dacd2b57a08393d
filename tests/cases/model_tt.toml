# written by the model bench's fit at corner tt, which make model-parameters copies into tests/cases
corner = "tt"
resistor         = 500.0
c_series         = 2.2000000000000003e-12
c_shunt          = 2.2e-13
acquisition_up   = 0.00046861303333333343
acquisition_down = -0.0004600140333333169
tracking_up      = 5.874620000002421e-05
tracking_down    = -5.799790000002303e-05
pump_delay       = 5e-10
detector_offset  = 2.4693465256942846e-14
detector_noise   = 1.9212932111270932e-13
transfer_slope   = 0.0
injection_offset = 0.0
window_shift     = 0.0
reference_jitter = 1.3410232426864477e-13
ring_white       = 5.496231806081557e-13
ring_flicker     = 5.303627701728627e-30
fine_white       = 6.2387778629270774e-15
fine_flicker     = 1.962896287358419e-10
ring_table = [
  [2424964137.716267, 2130710220.378782, -34487649.903147005],
  [2546066936.4578795, 2089969388.8489077, -30436009.140942246],
  [2664865231.1127567, 2050386178.4599702, -26594931.434881154],
  [2781424181.432111, 2011917136.3453002, -22952966.172433257],
  [2895806513.585086, 1974520829.8334358, -19499358.345964234],
  [3008072632.719326, 1938157734.7622776, -16224001.162799668],
  [3118280729.331302, 1902790130.9322524, -13117392.24939411],
  [3226486879.8399205, 1868382004.181498, -10170593.14869208],
  [3332745141.7286983, 1834898954.6079404, -7375191.83897025],
  [3437107643.5955963, 1802308110.5012383, -4723268.024067639],
  [3539624670.425744, 1770578047.582018, -2207360.9692901247],
  [3640344744.380074, 1739678713.177689, 179560.3222488548],
  [3739314701.3726187, 1709581354.9928365, 2444124.7812475315],
  [3836579763.6903515, 1680258454.158757, 4592584.962235891],
  [3932183608.89213, 1651683662.270742, 6630840.911196169],
  [4026168435.207331, 1623831742.1440384, 8564462.34739095],
  [4118575023.639842, 1596678512.039355, 10398709.298431627],
  [4209442796.969478, 1570200793.1277623, 12138551.300485374],
  [4298809875.830158, 1544376359.9816477, 13788685.27796631],
  [4386713132.032389, 1519183893.8940392, 15353552.201270124],
  [4473188239.286824, 1494602938.8433075, 16837352.61398382],
  [4558269721.475429, 1470613859.9331033, 18244061.11513996],
  [4641990998.607502, 1447197804.1497993, 19577439.874231815],
  [4724384430.589087, 1424336663.2909005, 20841051.248354804],
  [4805481358.926148, 1402013038.9282975, 22038269.569252875],
  [4885312146.474494, 1380210209.279649, 23172292.159196146],
  [4963906215.342261, 1358912097.8699164, 24246149.631089054],
  [5041292083.0444565, 1338103243.8735278, 25262715.52577949],
  [5117497397.002817, 1317768774.03484, 26224715.330841668],
  [5192548967.478699, 1297894376.0715787, 27134734.92638124],
  [5266472799.0214, 1278466273.4725592, 27995228.497587573],
  [5339294120.509423, 1259471201.6065412, 28808525.95041764],
]
