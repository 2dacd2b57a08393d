# written by the model bench's fit at corner ff, which make model-parameters copies into tests/cases
corner = "ff"
resistor         = 400.0
c_series         = 1.7600000000000004e-12
c_shunt          = 1.76e-13
acquisition_up   = 0.0005553306666666221
acquisition_down = -0.000538724666666666
tracking_up      = 7.265843333328914e-05
tracking_down    = -7.265610000000329e-05
pump_delay       = 5e-10
detector_offset  = 6.881918556439708e-13
detector_noise   = 1.0004902883563922e-13
transfer_slope   = 0.0
injection_offset = 0.0
window_shift     = 0.0
reference_jitter = 8.586108813186283e-14
ring_white       = 5.23542391997924e-13
ring_flicker     = 3.7777862874557806e-30
fine_white       = 4.298526531509972e-15
fine_flicker     = 1.2083602469709635e-10
ring_table = [
  [2783036394.8987575, 2573773941.669314, 646575192.6153016],
  [2930653536.903162, 2525158921.52006, 638324702.2925451],
  [3075493262.148084, 2477908637.6755958, 630195663.046971],
  [3217633225.7933245, 2431972474.0292234, 622187616.2558211],
  [3357148214.796021, 2387302139.8712287, 614299940.3208594],
  [3494110279.120955, 2343851542.837445, 606531869.5281252],
  [3628588855.8132434, 2301576669.8843827, 598882511.0950418],
  [3760650886.3823576, 2260435475.7166715, 591350860.5757722],
  [3890360927.9143915, 2220387778.13808, 583935815.7831502],
  [4017781258.300075, 2181395159.839591, 576636189.3684783],
  [4142971975.9388804, 2143420876.1754746, 569450720.1858413],
  [4265991094.254655, 2106429768.5141988, 562378083.5545075],
  [4386894631.334987, 2070388182.7816916, 555416900.5258759],
  [4505736694.985414, 2035263892.8449883, 548565746.2438688],
  [4622569563.469672, 2001026028.4096146, 541823157.4883035],
  [4737443762.189197, 1967645007.1297896, 535187639.4744436],
  [4850408136.538169, 1935092470.6522193, 528657671.9772298],
  [4961509921.154734, 1903341224.3350976, 522231714.8463876],
  [5070794805.774769, 1872365180.402969, 515908212.96350634],
  [5178306997.880987, 1842139304.3153398, 509685600.69896597],
  [5284089282.32795, 1812639564.1431973, 503562305.9081299],
  [5388183078.111833, 1783842882.7618444, 497536753.51511526],
  [5490628492.443284, 1755727092.6827395, 491607368.7192932],
  [5591464372.271614, 1728270893.358853, 485772579.8572382],
  [5690728353.399419, 1701453810.8100915, 480030820.95805657],
  [5788456907.318041, 1675256159.4257257, 474380534.0135964],
  [5884685385.886346, 1649659005.8106306, 468820170.99386984],
  [5979448063.9678135, 1624644134.5514834, 463348195.62981826],
  [6072778180.1339, 1600194015.7870364, 457963084.98535866],
  [6164707975.535285, 1576291774.474658, 452663330.8383305],
  [6255268731.036478, 1552921161.252731, 447447440.88694066],
  [6344490802.703632, 1530066524.8044426, 442313939.8002971],
]
