/* flatnetdrive 0.1.0, ihp-sg13g2 typ_1p20V_25C, written by `flatnetdrive build --kit ihp-sg13g2`; every value comes from the project's ngspice runs */
library (flatnetdrive_sg13g2_typ_1p20V_25C) {
  comment : "current-source models of sg13g2_stdcell solved with straight ramps";
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_13x14) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
  }
  power_lut_template (energy_13x14) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13");
    index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
  }
  cell (sg13g2_inv_4) {
    area : 10.8864;
    cell_leakage_power : 231.992;
    leakage_power () {
      when : "!A";
      value : 149.926;
    }
    leakage_power () {
      when : "A";
      value : 314.057;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0121976;
      rise_capacitance : 0.0121989;
      fall_capacitance : 0.0121962;
      max_transition : 2.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 1.2906;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_13x14) {
          index_1 ("0.01, 0.0252636, 0.0445443, 0.063825, 0.112535, 0.161245, 0.284304, 0.407364, 0.56281, 0.718256, 1.02915, 1.81457, 2.6");
          index_2 ("0.0005, 0.00185185, 0.00685873, 0.0161307, 0.0254027, 0.0425732, 0.0597436, 0.0940844, 0.157679, 0.221273, 0.348461, 0.583996, 0.81953, 1.2906");
          values ( \
            "0.0120169, 0.0130821, 0.0169336, 0.0237465, 0.0303474, 0.0423686, 0.054313, 0.0781472, 0.121817, 0.165933, 0.25355, 0.415462, 0.578463, 0.9031", \
            "0.0178224, 0.0192031, 0.0232116, 0.0299061, 0.036544, 0.0486432, 0.0605934, 0.0844864, 0.128446, 0.172432, 0.26, 0.422565, 0.585053, 0.909978", \
            "0.0224328, 0.0243735, 0.0302159, 0.038125, 0.044708, 0.0567262, 0.0687207, 0.0926397, 0.136555, 0.180622, 0.268509, 0.430752, 0.593536, 0.918525", \
            "0.0258106, 0.0282107, 0.0354441, 0.0453196, 0.0529662, 0.0650531, 0.0770615, 0.100913, 0.144869, 0.188779, 0.27662, 0.439282, 0.601688, 0.925914", \
            "0.0318348, 0.0351341, 0.0451768, 0.0589961, 0.0696883, 0.0853629, 0.0980454, 0.122014, 0.165875, 0.210001, 0.297757, 0.45991, 0.622812, 0.94782", \
            "0.0361544, 0.0400718, 0.0523014, 0.0692234, 0.0824604, 0.101904, 0.117574, 0.143044, 0.187282, 0.230842, 0.318976, 0.480857, 0.642986, 0.968873", \
            "0.0434849, 0.0487059, 0.0649243, 0.0880554, 0.106276, 0.133439, 0.155371, 0.190696, 0.240651, 0.284678, 0.37235, 0.535002, 0.69734, 1.0212", \
            "0.0485023, 0.0546261, 0.0739005, 0.101653, 0.12376, 0.156941, 0.183975, 0.227705, 0.289438, 0.338228, 0.426219, 0.587869, 0.751018, 1.07566", \
            "0.0530818, 0.0601162, 0.0824733, 0.114853, 0.141086, 0.180417, 0.212846, 0.265733, 0.340368, 0.399473, 0.493892, 0.65702, 0.817849, 1.1436", \
            "0.0564046, 0.0642482, 0.089163, 0.125674, 0.154965, 0.19977, 0.236812, 0.297473, 0.383641, 0.451987, 0.560053, 0.72398, 0.886032, 1.21105", \
            "0.0607098, 0.0700737, 0.0992832, 0.142057, 0.177327, 0.230906, 0.27551, 0.349, 0.455249, 0.539464, 0.673269, 0.86005, 1.02216, 1.34682", \
            "0.0654092, 0.0769704, 0.114551, 0.169515, 0.214828, 0.285145, 0.344364, 0.443254, 0.58756, 0.703751, 0.890465, 1.15078, 1.35494, 1.69043", \
            "0.0655574, 0.078871, 0.121937, 0.186401, 0.239681, 0.322219, 0.392441, 0.509874, 0.683724, 0.825003, 1.05398, 1.3758, 1.62801, 2.02727" \
          );
        }
        rise_transition (delay_13x14) {
          index_1 ("0.01, 0.0252636, 0.0445443, 0.063825, 0.112535, 0.161245, 0.284304, 0.407364, 0.56281, 0.718256, 1.02915, 1.81457, 2.6");
          index_2 ("0.0005, 0.00185185, 0.00685873, 0.0161307, 0.0254027, 0.0425732, 0.0597436, 0.0940844, 0.157679, 0.221273, 0.348461, 0.583996, 0.81953, 1.2906");
          values ( \
            "0.00658906, 0.00793778, 0.0129314, 0.0222247, 0.0314855, 0.0487868, 0.0660442, 0.100251, 0.164232, 0.228189, 0.355921, 0.591822, 0.828903, 1.29952", \
            "0.00982389, 0.0105942, 0.0142252, 0.0224145, 0.0315511, 0.0488672, 0.0660854, 0.100388, 0.164412, 0.228226, 0.355902, 0.590806, 0.828901, 1.30188", \
            "0.0144161, 0.015622, 0.0189192, 0.0253589, 0.0330395, 0.0489519, 0.0660204, 0.100633, 0.164357, 0.22831, 0.35582, 0.592433, 0.827895, 1.30129", \
            "0.01785, 0.0195608, 0.0237374, 0.0299358, 0.036518, 0.0508273, 0.0667883, 0.100319, 0.163852, 0.228292, 0.355298, 0.592349, 0.828901, 1.29966", \
            "0.0255272, 0.0275032, 0.033944, 0.0423668, 0.0490271, 0.0604622, 0.0732864, 0.103026, 0.163946, 0.228144, 0.356232, 0.591668, 0.827803, 1.30068", \
            "0.0319642, 0.0343274, 0.0421404, 0.0522537, 0.0604582, 0.0725426, 0.0840776, 0.110315, 0.167309, 0.227884, 0.356017, 0.591852, 0.828214, 1.30088", \
            "0.0450975, 0.0484923, 0.0593849, 0.074331, 0.0858196, 0.102386, 0.115776, 0.137855, 0.185089, 0.238874, 0.358023, 0.59228, 0.829722, 1.30204", \
            "0.0564729, 0.0606601, 0.07381, 0.0916444, 0.106461, 0.126665, 0.143574, 0.170533, 0.211661, 0.260196, 0.368094, 0.591671, 0.828416, 1.30309", \
            "0.0694775, 0.0747376, 0.0900281, 0.111747, 0.128334, 0.154217, 0.173343, 0.206813, 0.253508, 0.293223, 0.391969, 0.602785, 0.827637, 1.30266", \
            "0.0817144, 0.0874144, 0.104843, 0.129588, 0.148738, 0.178375, 0.201934, 0.238798, 0.29262, 0.334175, 0.423372, 0.619417, 0.836339, 1.29867", \
            "0.104496, 0.110713, 0.131516, 0.161065, 0.185206, 0.219684, 0.250004, 0.294648, 0.359711, 0.414367, 0.496291, 0.672269, 0.870805, 1.30964", \
            "0.157046, 0.164712, 0.191507, 0.230593, 0.262026, 0.310336, 0.348875, 0.413212, 0.508285, 0.576692, 0.695251, 0.857801, 1.02262, 1.3972", \
            "0.206146, 0.215434, 0.246209, 0.292046, 0.32964, 0.386191, 0.435089, 0.512186, 0.628449, 0.717897, 0.856342, 1.05558, 1.21771, 1.54612" \
          );
        }
        cell_fall (delay_13x14) {
          index_1 ("0.01, 0.0252636, 0.0445443, 0.063825, 0.112535, 0.161245, 0.284304, 0.407364, 0.56281, 0.718256, 1.02915, 1.81457, 2.6");
          index_2 ("0.0005, 0.00185185, 0.00685873, 0.0161307, 0.0254027, 0.0425732, 0.0597436, 0.0940844, 0.157679, 0.221273, 0.348461, 0.583996, 0.81953, 1.2906");
          values ( \
            "0.0111448, 0.0120118, 0.0150897, 0.0204815, 0.0257054, 0.0352379, 0.0447147, 0.0635916, 0.0985622, 0.133449, 0.203279, 0.3324, 0.461651, 0.720167", \
            "0.0169094, 0.0181212, 0.0216893, 0.027073, 0.0323383, 0.0419457, 0.0514834, 0.0704324, 0.105393, 0.140149, 0.210123, 0.339334, 0.4686, 0.727112", \
            "0.0217539, 0.0234537, 0.0285778, 0.0355515, 0.0409358, 0.0505662, 0.060065, 0.0790292, 0.114112, 0.14907, 0.218712, 0.348148, 0.477438, 0.735786", \
            "0.025436, 0.0275611, 0.0339444, 0.0426134, 0.049275, 0.0592479, 0.0687737, 0.0877377, 0.1227, 0.157729, 0.227613, 0.356839, 0.485736, 0.744434", \
            "0.0323492, 0.0352926, 0.044317, 0.0565611, 0.0659748, 0.0797444, 0.0907635, 0.109879, 0.144809, 0.1797, 0.249581, 0.379021, 0.507502, 0.765888", \
            "0.0375015, 0.0411246, 0.0522005, 0.0673376, 0.0790863, 0.0961965, 0.109954, 0.132069, 0.167155, 0.202119, 0.271932, 0.401002, 0.530249, 0.788688", \
            "0.0471192, 0.0520308, 0.0669782, 0.0879795, 0.10446, 0.128527, 0.147955, 0.17899, 0.222757, 0.258298, 0.328106, 0.456765, 0.585994, 0.844749", \
            "0.0543115, 0.0600948, 0.0780294, 0.103462, 0.12368, 0.153499, 0.17761, 0.216523, 0.270656, 0.313269, 0.384445, 0.513669, 0.642352, 0.901037", \
            "0.0615033, 0.0682546, 0.0893187, 0.11952, 0.143418, 0.179512, 0.208503, 0.255558, 0.321845, 0.373482, 0.455453, 0.584877, 0.713905, 0.970707", \
            "0.0675205, 0.0750738, 0.0987665, 0.132781, 0.160209, 0.201276, 0.234829, 0.288969, 0.365471, 0.425878, 0.520431, 0.655954, 0.784619, 1.043", \
            "0.0774213, 0.0862912, 0.114228, 0.154774, 0.187513, 0.237004, 0.278525, 0.34514, 0.439688, 0.514518, 0.632771, 0.79585, 0.927698, 1.18549", \
            "0.0952918, 0.10676, 0.142797, 0.195642, 0.239304, 0.304796, 0.360402, 0.450851, 0.582775, 0.686895, 0.853184, 1.08367, 1.26215, 1.54649", \
            "0.108721, 0.121813, 0.163778, 0.226381, 0.27724, 0.355751, 0.421626, 0.531588, 0.69067, 0.820777, 1.02467, 1.31092, 1.53428, 1.88347" \
          );
        }
        fall_transition (delay_13x14) {
          index_1 ("0.01, 0.0252636, 0.0445443, 0.063825, 0.112535, 0.161245, 0.284304, 0.407364, 0.56281, 0.718256, 1.02915, 1.81457, 2.6");
          index_2 ("0.0005, 0.00185185, 0.00685873, 0.0161307, 0.0254027, 0.0425732, 0.0597436, 0.0940844, 0.157679, 0.221273, 0.348461, 0.583996, 0.81953, 1.2906");
          values ( \
            "0.00487755, 0.00587819, 0.00960962, 0.0165172, 0.0234252, 0.0362303, 0.0489374, 0.0744719, 0.121659, 0.169377, 0.264031, 0.439671, 0.613358, 0.965918", \
            "0.00813421, 0.00863436, 0.0110155, 0.0168062, 0.0234325, 0.0361714, 0.0489234, 0.0745364, 0.122, 0.169301, 0.263402, 0.439632, 0.615, 0.965713", \
            "0.0119419, 0.0128229, 0.0155833, 0.0200582, 0.0254148, 0.0365775, 0.0490213, 0.0745561, 0.121892, 0.169196, 0.26417, 0.438861, 0.614438, 0.963886", \
            "0.015269, 0.0165088, 0.019962, 0.0247117, 0.02906, 0.0390435, 0.0500631, 0.0746028, 0.121914, 0.168984, 0.263905, 0.439163, 0.614129, 0.965467", \
            "0.0226092, 0.0243341, 0.0292453, 0.0357367, 0.0410813, 0.0490261, 0.0575747, 0.0784165, 0.122582, 0.169338, 0.264108, 0.439392, 0.614872, 0.965116", \
            "0.0287647, 0.030953, 0.0370547, 0.045456, 0.051659, 0.0610356, 0.0690402, 0.0865563, 0.125713, 0.170187, 0.263978, 0.439077, 0.615033, 0.96408", \
            "0.041979, 0.0450508, 0.0540286, 0.0659118, 0.0750619, 0.0882614, 0.0987792, 0.115436, 0.146493, 0.182584, 0.267298, 0.43952, 0.614654, 0.965841", \
            "0.0534973, 0.0572026, 0.0682949, 0.0832845, 0.094412, 0.110873, 0.123805, 0.145525, 0.175715, 0.206251, 0.280335, 0.442223, 0.615076, 0.965434", \
            "0.0666555, 0.0710586, 0.0842989, 0.102828, 0.116729, 0.137216, 0.153249, 0.178024, 0.214933, 0.243734, 0.306659, 0.453396, 0.618903, 0.965826", \
            "0.0788755, 0.0839058, 0.0991164, 0.120338, 0.136696, 0.160478, 0.179335, 0.208456, 0.250677, 0.283674, 0.340626, 0.472638, 0.628534, 0.966057", \
            "0.101666, 0.10742, 0.12624, 0.151823, 0.172274, 0.201564, 0.225307, 0.263339, 0.314364, 0.353869, 0.420304, 0.531322, 0.66588, 0.979072", \
            "0.154258, 0.162037, 0.186732, 0.221904, 0.249435, 0.291154, 0.324458, 0.376584, 0.452245, 0.509498, 0.598218, 0.723272, 0.829508, 1.08131", \
            "0.204153, 0.2127, 0.241005, 0.283727, 0.317483, 0.366776, 0.408362, 0.476156, 0.567208, 0.641767, 0.752856, 0.908054, 1.02764, 1.24431" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_13x14) {
          index_1 ("0.01, 0.0252636, 0.0445443, 0.063825, 0.112535, 0.161245, 0.284304, 0.407364, 0.56281, 0.718256, 1.02915, 1.81457, 2.6");
          index_2 ("0.0005, 0.00185185, 0.00685873, 0.0161307, 0.0254027, 0.0425732, 0.0597436, 0.0940844, 0.157679, 0.221273, 0.348461, 0.583996, 0.81953, 1.2906");
          values ( \
            "0.0138955, 0.0140565, 0.0145029, 0.0149428, 0.0151759, 0.0153879, 0.0155135, 0.0156118, 0.0157098, 0.0157276, 0.0157742, 0.0158152, 0.0158465, 0.0158694", \
            "0.0136037, 0.0136894, 0.0139754, 0.0143687, 0.014635, 0.014962, 0.0151572, 0.0153553, 0.0155378, 0.0155976, 0.0156771, 0.0157235, 0.0157586, 0.0157974", \
            "0.0136294, 0.0136719, 0.0138132, 0.014086, 0.014307, 0.014622, 0.0148355, 0.0151232, 0.0153456, 0.015472, 0.0155763, 0.0156743, 0.0157, 0.0157402", \
            "0.0137601, 0.013794, 0.0138436, 0.0140081, 0.0141764, 0.0144292, 0.0146477, 0.0149147, 0.0152076, 0.0153561, 0.0155087, 0.0156254, 0.015687, 0.0157527", \
            "0.0142771, 0.0142351, 0.0141639, 0.0141536, 0.0141937, 0.01431, 0.0144378, 0.0146745, 0.0149572, 0.0151296, 0.0153451, 0.0155136, 0.0155885, 0.0156709", \
            "0.0148779, 0.014806, 0.0146328, 0.0144916, 0.0144374, 0.0144347, 0.0144999, 0.0146116, 0.014838, 0.0150186, 0.015223, 0.015436, 0.0155364, 0.0156298", \
            "0.0166537, 0.0165191, 0.016127, 0.0157204, 0.0154854, 0.0152129, 0.0151114, 0.014948, 0.0149805, 0.0150236, 0.015169, 0.015338, 0.0154599, 0.015578", \
            "0.0185902, 0.0184129, 0.0178344, 0.0172043, 0.0168555, 0.0163111, 0.0160704, 0.0156701, 0.0154811, 0.0153318, 0.0153249, 0.0154036, 0.0154713, 0.0155841", \
            "0.0211497, 0.0209305, 0.0201457, 0.0192621, 0.0187276, 0.0179555, 0.0175494, 0.0168594, 0.0163275, 0.0159997, 0.0157515, 0.0156339, 0.0156358, 0.0156574", \
            "0.0237893, 0.0235978, 0.0225803, 0.021464, 0.0208112, 0.0197662, 0.0191596, 0.018247, 0.0174074, 0.0168987, 0.0163656, 0.0160415, 0.015915, 0.0158376", \
            "0.0291782, 0.0289209, 0.027647, 0.0261469, 0.0252164, 0.0237275, 0.022981, 0.0214413, 0.0200118, 0.0191175, 0.018009, 0.0172187, 0.0167823, 0.0164124", \
            "0.0430957, 0.0425872, 0.0410379, 0.0389419, 0.0371878, 0.0349505, 0.0332589, 0.0308902, 0.0281569, 0.0262923, 0.0238218, 0.0215935, 0.0203505, 0.0189034", \
            "0.0572651, 0.0570558, 0.0549171, 0.0522691, 0.0500503, 0.0473975, 0.044771, 0.0419517, 0.0373809, 0.0349482, 0.031054, 0.0273118, 0.0251961, 0.0225709" \
          );
        }
        fall_power (energy_13x14) {
          index_1 ("0.01, 0.0252636, 0.0445443, 0.063825, 0.112535, 0.161245, 0.284304, 0.407364, 0.56281, 0.718256, 1.02915, 1.81457, 2.6");
          index_2 ("0.0005, 0.00185185, 0.00685873, 0.0161307, 0.0254027, 0.0425732, 0.0597436, 0.0940844, 0.157679, 0.221273, 0.348461, 0.583996, 0.81953, 1.2906");
          values ( \
            "-0.00321248, -0.00302699, -0.00256561, -0.00214346, -0.00194661, -0.00177463, -0.00169664, -0.00160445, -0.00154754, -0.00152552, -0.00149894, -0.00148267, -0.001487, -0.0015014", \
            "-0.00365199, -0.00353891, -0.00317629, -0.00271848, -0.00243835, -0.00213701, -0.00198241, -0.00181054, -0.00168298, -0.00162046, -0.0015631, -0.00152245, -0.00150133, -0.00148806", \
            "-0.00369018, -0.00363142, -0.00341618, -0.00306596, -0.00279618, -0.00246416, -0.00225073, -0.0020265, -0.0018144, -0.00172055, -0.00163145, -0.00156526, -0.00153479, -0.00150478", \
            "-0.00359076, -0.00356383, -0.00344242, -0.00320045, -0.00298083, -0.0026636, -0.0024562, -0.00216016, -0.00194336, -0.00181642, -0.00169452, -0.00160147, -0.00156232, -0.00152632", \
            "-0.00312893, -0.00315468, -0.00319295, -0.00315819, -0.00306205, -0.00285626, -0.00269766, -0.00243794, -0.00215185, -0.00199436, -0.00182347, -0.00168711, -0.00162586, -0.00156577", \
            "-0.00254172, -0.00261429, -0.00276107, -0.00286394, -0.00286072, -0.00281645, -0.00272139, -0.00250693, -0.00226295, -0.00209566, -0.00190692, -0.00174266, -0.00166886, -0.00159054", \
            "-0.000815559, -0.000955824, -0.00133634, -0.00172248, -0.00193284, -0.00215885, -0.00222867, -0.00228353, -0.00220897, -0.0021069, -0.00195816, -0.001801, -0.00171446, -0.00162466", \
            "0.00108953, 0.000897015, 0.000324975, -0.000302302, -0.000674434, -0.00113881, -0.00134798, -0.00168078, -0.00183202, -0.00185988, -0.00182672, -0.00173614, -0.00167556, -0.00159928", \
            "0.00362012, 0.00337147, 0.00260422, 0.00171127, 0.00114636, 0.000417141, 2.74627e-05, -0.000595132, -0.00103907, -0.00129211, -0.0014507, -0.00152222, -0.00151934, -0.00150425", \
            "0.00623225, 0.00595157, 0.00500906, 0.00387627, 0.00316543, 0.00215893, 0.00158487, 0.000710487, 2.41463e-05, -0.00050493, -0.000891831, -0.001164, -0.00126437, -0.00133244", \
            "0.011592, 0.0112593, 0.010032, 0.00850629, 0.00746159, 0.00601985, 0.0052242, 0.0037508, 0.00240291, 0.00153355, 0.000616441, -0.000114865, -0.000475085, -0.000796265", \
            "0.0255132, 0.0251988, 0.0233836, 0.0211229, 0.0195544, 0.0170587, 0.015582, 0.0128926, 0.010155, 0.00835286, 0.00601471, 0.00396631, 0.00278792, 0.00150398", \
            "0.039623, 0.0390594, 0.0371318, 0.0344092, 0.0322491, 0.0291281, 0.0267897, 0.0232945, 0.0193284, 0.0165252, 0.0128861, 0.00937491, 0.00729406, 0.0049134" \
          );
        }
      }
    }
  }
}
