VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE kl_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.360 ;
END kl_site

MACRO kl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_buf_1 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1846 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.325 0.345 1.340 ;
        RECT 0.135 1.340 0.475 1.600 ;
        RECT 0.135 1.600 0.345 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 0.695 1.355 0.985 ;
        RECT 1.195 0.340 1.355 0.695 ;
        RECT 1.195 0.985 1.355 3.020 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.920 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.920 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.340 0.335 0.550 ;
      RECT 0.175 0.550 0.475 0.710 ;
      RECT 0.175 2.020 0.590 2.180 ;
      RECT 0.175 2.180 0.335 3.020 ;
      RECT 0.315 0.710 0.475 0.970 ;
      RECT 0.315 0.970 0.845 1.130 ;
      RECT 0.430 1.810 0.845 1.970 ;
      RECT 0.430 1.970 0.590 2.020 ;
      RECT 0.685 0.140 0.845 0.710 ;
      RECT 0.685 1.130 0.845 1.340 ;
      RECT 0.685 1.340 0.985 1.600 ;
      RECT 0.685 1.600 0.845 1.810 ;
      RECT 0.685 2.650 0.845 3.220 ;
  END
END kl_buf_1

MACRO kl_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_buf_2 0 0 ;
  SIZE 2.400 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.325 0.345 1.340 ;
        RECT 0.135 1.340 0.475 1.600 ;
        RECT 0.135 1.600 0.345 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7752 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.955 1.355 2.245 ;
        RECT 1.195 0.340 1.355 1.955 ;
        RECT 1.195 2.245 1.355 3.020 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 2.400 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 2.400 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.340 0.335 0.550 ;
      RECT 0.175 0.550 0.475 0.735 ;
      RECT 0.175 2.020 0.590 2.180 ;
      RECT 0.175 2.180 0.335 3.020 ;
      RECT 0.315 0.735 0.475 0.970 ;
      RECT 0.315 0.970 0.845 1.130 ;
      RECT 0.430 1.810 0.845 1.970 ;
      RECT 0.430 1.970 0.590 2.020 ;
      RECT 0.685 0.140 0.845 0.735 ;
      RECT 0.685 1.130 0.845 1.340 ;
      RECT 0.685 1.340 0.985 1.600 ;
      RECT 0.685 1.600 0.845 1.810 ;
      RECT 0.685 2.405 0.845 3.220 ;
      RECT 1.705 0.140 1.865 0.665 ;
      RECT 1.705 2.295 1.865 3.220 ;
  END
END kl_buf_2

MACRO kl_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_buf_4 0 0 ;
  SIZE 3.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2678 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.325 0.345 1.340 ;
        RECT 0.135 1.340 0.475 1.600 ;
        RECT 0.135 1.600 0.345 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5504 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.695 1.865 0.970 ;
        RECT 1.575 0.970 2.885 0.985 ;
        RECT 1.600 0.550 1.865 0.695 ;
        RECT 1.705 0.340 1.865 0.550 ;
        RECT 1.705 0.985 2.885 1.340 ;
        RECT 1.705 1.340 2.295 1.445 ;
        RECT 1.705 1.445 2.250 1.495 ;
        RECT 1.705 1.495 2.120 1.550 ;
        RECT 1.705 1.955 2.120 1.970 ;
        RECT 1.705 1.970 2.005 2.390 ;
        RECT 1.705 2.390 1.865 3.020 ;
        RECT 1.845 1.810 2.120 1.955 ;
        RECT 1.960 1.550 2.120 1.810 ;
        RECT 2.560 0.760 2.885 0.970 ;
        RECT 2.725 0.340 2.885 0.760 ;
        RECT 2.725 1.340 2.885 3.020 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 3.840 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 3.840 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.140 0.335 0.615 ;
      RECT 0.175 2.750 0.335 3.220 ;
      RECT 0.640 2.020 1.215 2.180 ;
      RECT 0.640 2.180 1.020 2.285 ;
      RECT 0.640 2.285 0.845 2.390 ;
      RECT 0.685 0.340 0.845 0.970 ;
      RECT 0.685 0.970 1.100 1.130 ;
      RECT 0.685 2.390 0.845 3.020 ;
      RECT 0.765 1.915 1.215 2.020 ;
      RECT 0.940 1.130 1.100 1.390 ;
      RECT 0.940 1.390 1.495 1.550 ;
      RECT 0.940 1.550 1.100 1.810 ;
      RECT 0.940 1.810 1.215 1.915 ;
      RECT 1.195 0.140 1.355 0.615 ;
      RECT 1.195 2.750 1.355 3.220 ;
      RECT 1.335 1.340 1.495 1.390 ;
      RECT 1.335 1.550 1.495 1.600 ;
      RECT 2.215 0.140 2.375 0.665 ;
      RECT 2.215 2.295 2.375 3.220 ;
      RECT 3.235 0.140 3.395 0.665 ;
      RECT 3.235 2.295 3.395 3.220 ;
  END
END kl_buf_4

MACRO kl_decap_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN kl_decap_4 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.920 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.920 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.190 0.140 0.350 0.710 ;
      RECT 0.190 1.130 1.090 1.390 ;
      RECT 0.190 1.390 0.350 3.220 ;
      RECT 0.830 1.760 1.730 2.020 ;
      RECT 1.570 0.140 1.730 1.760 ;
      RECT 1.570 2.310 1.730 3.220 ;
  END
END kl_decap_4

MACRO kl_decap_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN kl_decap_8 0 0 ;
  SIZE 3.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 3.840 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 3.840 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.210 0.140 0.370 0.710 ;
      RECT 0.210 1.130 2.865 1.390 ;
      RECT 0.210 1.390 0.370 3.220 ;
      RECT 0.975 1.760 3.630 2.020 ;
      RECT 1.840 0.140 2.000 0.710 ;
      RECT 1.840 2.310 2.000 3.220 ;
      RECT 3.470 0.140 3.630 1.760 ;
      RECT 3.470 2.310 3.630 3.220 ;
  END
END kl_decap_8

MACRO kl_dxor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_dxor2_1 0 0 ;
  SIZE 11.040 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3211 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.105 1.390 7.220 1.550 ;
        RECT 7.060 1.180 7.985 1.340 ;
        RECT 7.060 1.340 7.220 1.390 ;
        RECT 7.825 1.340 7.985 1.390 ;
        RECT 7.825 1.390 8.495 1.550 ;
        RECT 8.335 1.550 8.495 1.600 ;
        RECT 8.335 1.600 9.145 1.760 ;
        RECT 8.760 1.760 9.145 1.810 ;
        RECT 8.760 1.810 9.515 1.865 ;
        RECT 8.935 1.865 9.515 1.970 ;
        RECT 9.330 1.115 9.540 1.405 ;
        RECT 9.355 1.405 9.515 1.810 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3211 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.535 0.730 1.825 ;
        RECT 0.545 1.825 0.705 2.020 ;
        RECT 0.545 2.020 1.610 2.180 ;
        RECT 0.545 2.180 0.705 2.230 ;
        RECT 1.450 1.810 3.585 1.970 ;
        RECT 1.450 1.970 1.610 2.020 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 0.340 2.375 0.500 ;
        RECT 1.705 0.500 1.865 0.640 ;
        RECT 1.935 2.165 2.145 2.230 ;
        RECT 1.935 2.230 2.235 2.455 ;
        RECT 2.075 2.455 2.235 2.650 ;
        RECT 2.075 2.650 2.375 2.810 ;
        RECT 2.190 0.905 2.400 1.195 ;
        RECT 2.215 0.500 2.375 0.550 ;
        RECT 2.215 0.550 3.025 0.710 ;
        RECT 2.215 0.710 2.375 0.905 ;
        RECT 2.215 2.810 2.375 3.020 ;
        RECT 2.700 0.710 3.025 0.970 ;
        RECT 2.700 0.970 4.580 0.985 ;
        RECT 2.865 0.985 4.580 1.130 ;
        RECT 4.370 0.905 4.580 0.970 ;
        RECT 4.370 1.130 4.580 1.195 ;
        RECT 6.130 0.905 6.340 1.195 ;
        RECT 6.155 0.550 6.455 0.710 ;
        RECT 6.155 0.710 6.315 0.905 ;
        RECT 6.295 0.340 6.455 0.550 ;
        RECT 6.640 2.165 6.850 2.455 ;
        RECT 6.665 2.455 6.825 2.650 ;
        RECT 6.665 2.650 6.965 2.810 ;
        RECT 6.805 2.810 6.965 3.020 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.725 2.650 3.025 2.810 ;
        RECT 2.725 2.810 2.885 3.020 ;
        RECT 2.865 2.230 3.165 2.455 ;
        RECT 2.865 2.455 3.025 2.650 ;
        RECT 2.955 2.165 3.165 2.230 ;
        RECT 3.720 0.485 3.955 0.775 ;
        RECT 3.745 0.340 3.905 0.485 ;
        RECT 6.640 0.905 7.500 0.920 ;
        RECT 6.640 0.920 6.850 1.195 ;
        RECT 6.665 0.760 7.500 0.905 ;
        RECT 7.060 0.550 7.475 0.695 ;
        RECT 7.060 0.695 7.500 0.760 ;
        RECT 7.175 0.920 7.500 0.985 ;
        RECT 7.315 0.340 7.475 0.550 ;
        RECT 7.800 1.745 8.010 2.020 ;
        RECT 7.800 2.020 8.635 2.035 ;
        RECT 7.825 2.035 8.635 2.180 ;
        RECT 8.335 2.650 8.635 2.810 ;
        RECT 8.335 2.810 8.495 3.020 ;
        RECT 8.475 2.180 8.635 2.650 ;
    END
  END BN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.740 2.375 4.950 2.665 ;
        RECT 4.765 0.550 5.435 0.710 ;
        RECT 4.765 0.710 4.925 2.375 ;
        RECT 4.765 2.665 4.925 3.020 ;
        RECT 5.275 0.340 5.435 0.550 ;
        RECT 5.275 0.710 5.435 0.715 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.865 2.650 10.190 2.665 ;
        RECT 9.865 2.665 10.165 2.810 ;
        RECT 9.865 2.810 10.025 3.020 ;
        RECT 9.980 2.375 10.535 2.390 ;
        RECT 9.980 2.390 10.190 2.650 ;
        RECT 10.005 2.230 10.535 2.375 ;
        RECT 10.375 0.340 10.535 2.230 ;
    END
  END ZN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 11.040 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 11.040 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.150 2.165 0.360 2.455 ;
      RECT 0.175 0.140 0.335 0.640 ;
      RECT 0.175 1.180 1.355 1.340 ;
      RECT 0.175 1.340 0.335 2.165 ;
      RECT 0.175 2.725 0.335 3.220 ;
      RECT 0.520 2.585 0.730 2.650 ;
      RECT 0.520 2.650 0.845 2.875 ;
      RECT 0.685 0.340 0.845 1.180 ;
      RECT 0.685 2.875 0.845 3.020 ;
      RECT 1.195 0.340 1.355 0.485 ;
      RECT 1.195 0.485 1.520 0.710 ;
      RECT 1.195 1.340 1.355 1.390 ;
      RECT 1.195 1.390 3.025 1.550 ;
      RECT 1.195 2.700 1.355 3.220 ;
      RECT 1.310 0.710 1.520 0.775 ;
      RECT 1.540 2.585 1.750 2.650 ;
      RECT 1.540 2.650 1.865 2.875 ;
      RECT 1.705 2.875 1.865 3.020 ;
      RECT 2.865 1.340 3.025 1.390 ;
      RECT 2.865 1.550 3.025 1.600 ;
      RECT 3.210 0.485 3.445 0.775 ;
      RECT 3.210 1.325 3.420 1.390 ;
      RECT 3.210 1.390 4.415 1.550 ;
      RECT 3.210 1.550 3.420 1.615 ;
      RECT 3.235 0.340 3.395 0.485 ;
      RECT 3.235 2.650 3.535 2.810 ;
      RECT 3.235 2.810 3.395 3.020 ;
      RECT 3.375 2.230 4.555 2.390 ;
      RECT 3.375 2.390 3.535 2.650 ;
      RECT 3.745 2.700 3.905 3.220 ;
      RECT 4.255 0.140 4.415 0.715 ;
      RECT 4.255 1.550 4.415 1.600 ;
      RECT 4.255 1.600 4.555 1.760 ;
      RECT 4.255 2.700 4.415 3.220 ;
      RECT 4.395 1.760 4.555 2.230 ;
      RECT 5.135 2.180 5.435 2.390 ;
      RECT 5.135 2.390 5.295 2.440 ;
      RECT 5.275 2.020 6.315 2.180 ;
      RECT 5.275 2.700 5.435 3.220 ;
      RECT 5.530 0.970 5.945 1.130 ;
      RECT 5.530 1.130 5.690 2.020 ;
      RECT 5.785 0.340 5.945 0.970 ;
      RECT 5.785 2.700 5.945 3.220 ;
      RECT 6.155 2.180 6.315 2.650 ;
      RECT 6.155 2.650 6.455 2.810 ;
      RECT 6.295 2.810 6.455 3.020 ;
      RECT 6.615 1.810 7.245 1.970 ;
      RECT 7.035 1.745 7.245 1.810 ;
      RECT 7.035 1.970 7.245 2.035 ;
      RECT 7.315 2.650 7.615 2.810 ;
      RECT 7.315 2.810 7.475 3.020 ;
      RECT 7.430 2.165 7.640 2.455 ;
      RECT 7.455 2.455 7.615 2.650 ;
      RECT 7.800 0.485 8.035 0.775 ;
      RECT 7.825 0.340 7.985 0.485 ;
      RECT 7.825 2.725 7.985 3.220 ;
      RECT 8.310 0.905 8.520 1.195 ;
      RECT 8.335 0.340 9.005 0.500 ;
      RECT 8.335 0.500 8.495 0.905 ;
      RECT 8.705 1.130 9.145 1.340 ;
      RECT 8.705 1.340 8.865 1.390 ;
      RECT 8.820 2.165 9.030 2.455 ;
      RECT 8.845 0.500 9.005 0.550 ;
      RECT 8.845 0.550 9.145 0.710 ;
      RECT 8.845 0.995 9.145 1.130 ;
      RECT 8.845 2.455 9.005 3.020 ;
      RECT 8.985 0.710 9.145 0.995 ;
      RECT 9.330 2.165 9.540 2.230 ;
      RECT 9.330 2.230 9.725 2.390 ;
      RECT 9.330 2.390 9.540 2.455 ;
      RECT 9.355 0.140 9.515 0.640 ;
      RECT 9.355 2.700 9.515 3.220 ;
      RECT 9.700 1.745 10.040 1.760 ;
      RECT 9.700 1.760 10.165 2.020 ;
      RECT 9.700 2.020 10.040 2.035 ;
      RECT 9.880 1.700 10.040 1.745 ;
      RECT 10.375 2.700 10.535 3.220 ;
    LAYER Via1 ;
      RECT 0.160 2.215 0.350 2.405 ;
      RECT 0.530 2.635 0.720 2.825 ;
      RECT 1.320 0.535 1.510 0.725 ;
      RECT 1.550 2.635 1.740 2.825 ;
      RECT 1.945 2.215 2.135 2.405 ;
      RECT 2.200 0.955 2.390 1.145 ;
      RECT 2.965 2.215 3.155 2.405 ;
      RECT 3.220 0.535 3.410 0.725 ;
      RECT 3.220 1.375 3.410 1.565 ;
      RECT 3.730 0.535 3.920 0.725 ;
      RECT 4.380 0.955 4.570 1.145 ;
      RECT 6.140 0.955 6.330 1.145 ;
      RECT 6.650 0.955 6.840 1.145 ;
      RECT 6.650 2.215 6.840 2.405 ;
      RECT 7.045 1.795 7.235 1.985 ;
      RECT 7.440 2.215 7.630 2.405 ;
      RECT 7.810 0.535 8.000 0.725 ;
      RECT 7.810 1.795 8.000 1.985 ;
      RECT 8.320 0.955 8.510 1.145 ;
      RECT 8.830 2.215 9.020 2.405 ;
      RECT 9.340 2.215 9.530 2.405 ;
      RECT 9.710 1.795 9.900 1.985 ;
    LAYER Metal2 ;
      RECT 0.110 2.210 0.725 2.410 ;
      RECT 0.480 2.630 0.770 2.830 ;
      RECT 0.525 2.410 0.725 2.630 ;
      RECT 1.270 0.530 1.630 0.730 ;
      RECT 1.430 0.730 1.630 2.630 ;
      RECT 1.430 2.630 3.670 2.830 ;
      RECT 1.895 2.210 2.185 2.410 ;
      RECT 1.940 1.370 2.395 1.570 ;
      RECT 1.940 1.570 2.140 2.210 ;
      RECT 2.150 0.950 2.440 1.150 ;
      RECT 2.195 1.150 2.395 1.370 ;
      RECT 2.915 2.210 3.205 2.410 ;
      RECT 2.960 1.790 3.925 1.990 ;
      RECT 2.960 1.990 3.160 2.210 ;
      RECT 3.170 0.530 3.460 0.730 ;
      RECT 3.170 1.370 3.460 1.570 ;
      RECT 3.215 0.730 3.415 1.370 ;
      RECT 3.470 2.210 4.435 2.410 ;
      RECT 3.470 2.410 3.670 2.630 ;
      RECT 3.680 0.530 6.845 0.730 ;
      RECT 3.725 0.730 3.925 1.790 ;
      RECT 4.235 1.790 5.455 1.990 ;
      RECT 4.235 1.990 4.435 2.210 ;
      RECT 4.330 0.950 4.620 1.150 ;
      RECT 4.375 1.150 4.575 1.370 ;
      RECT 4.375 1.370 6.220 1.570 ;
      RECT 5.255 1.990 5.455 2.210 ;
      RECT 5.255 2.210 6.220 2.410 ;
      RECT 6.020 0.950 6.380 1.150 ;
      RECT 6.020 1.150 6.220 1.370 ;
      RECT 6.020 1.570 6.220 1.790 ;
      RECT 6.020 1.790 6.730 1.990 ;
      RECT 6.020 2.410 6.220 2.630 ;
      RECT 6.020 2.630 9.535 2.830 ;
      RECT 6.530 1.990 6.730 2.210 ;
      RECT 6.530 2.210 6.890 2.410 ;
      RECT 6.600 0.950 6.890 1.150 ;
      RECT 6.645 0.730 6.845 0.950 ;
      RECT 6.645 1.150 6.845 1.370 ;
      RECT 6.645 1.370 8.005 1.570 ;
      RECT 6.995 1.790 7.495 1.990 ;
      RECT 7.295 1.990 7.495 2.210 ;
      RECT 7.295 2.210 8.515 2.410 ;
      RECT 7.760 0.530 9.025 0.730 ;
      RECT 7.760 1.790 8.050 1.990 ;
      RECT 7.805 1.570 8.005 1.790 ;
      RECT 8.270 0.950 8.560 1.150 ;
      RECT 8.315 1.150 8.515 2.210 ;
      RECT 8.780 2.210 9.070 2.410 ;
      RECT 8.825 0.730 9.025 1.790 ;
      RECT 8.825 1.790 9.950 1.990 ;
      RECT 8.825 1.990 9.025 2.210 ;
      RECT 9.290 2.210 9.580 2.410 ;
      RECT 9.335 2.410 9.535 2.630 ;
  END
END kl_dxor2_1

MACRO kl_endcap
  CLASS ENDCAP PRE ;
  ORIGIN 0 0 ;
  FOREIGN kl_endcap 0 0 ;
  SIZE 0.480 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 0.480 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 0.480 0.140 ;
    END
  END VSS
END kl_endcap

MACRO kl_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN kl_fill_1 0 0 ;
  SIZE 0.480 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 0.480 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 0.480 0.140 ;
    END
  END VSS
END kl_fill_1

MACRO kl_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN kl_fill_2 0 0 ;
  SIZE 0.960 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 0.960 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 0.960 0.140 ;
    END
  END VSS
END kl_fill_2

MACRO kl_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN kl_fill_4 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.920 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.920 0.140 ;
    END
  END VSS
END kl_fill_4

MACRO kl_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN kl_fill_8 0 0 ;
  SIZE 3.840 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 3.840 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 3.840 0.140 ;
    END
  END VSS
END kl_fill_8

MACRO kl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_inv_1 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2522 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.340 0.865 1.600 ;
        RECT 0.615 1.325 0.865 1.340 ;
        RECT 0.615 1.600 0.865 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6596 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.695 0.345 0.985 ;
        RECT 0.175 0.340 0.335 0.695 ;
        RECT 0.175 0.985 0.335 3.020 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.440 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.440 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.685 0.140 0.845 0.615 ;
      RECT 0.685 2.295 0.845 3.220 ;
  END
END kl_inv_1

MACRO kl_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_inv_2 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.5174 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.340 1.370 1.600 ;
        RECT 1.095 1.325 1.370 1.340 ;
        RECT 1.095 1.600 1.370 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.535 0.845 1.825 ;
        RECT 0.685 0.340 0.845 1.535 ;
        RECT 0.685 1.825 0.845 3.020 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.920 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.920 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.140 0.335 0.640 ;
      RECT 0.175 2.295 0.335 3.220 ;
      RECT 1.195 0.140 1.355 0.640 ;
      RECT 1.195 2.295 1.355 3.220 ;
  END
END kl_inv_2

MACRO kl_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_inv_4 0 0 ;
  SIZE 2.880 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 1.0348 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.535 0.475 1.760 ;
        RECT 0.135 1.760 0.345 1.825 ;
        RECT 0.315 1.340 0.475 1.535 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5124 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.695 0.845 0.970 ;
        RECT 0.615 0.970 0.985 0.985 ;
        RECT 0.685 0.340 0.845 0.695 ;
        RECT 0.685 0.985 0.985 1.130 ;
        RECT 0.685 1.955 1.280 1.970 ;
        RECT 0.685 1.970 0.985 2.180 ;
        RECT 0.685 2.180 0.845 3.020 ;
        RECT 0.825 1.130 0.985 1.180 ;
        RECT 0.825 1.180 1.865 1.340 ;
        RECT 0.825 1.810 1.280 1.955 ;
        RECT 1.120 1.340 1.865 1.550 ;
        RECT 1.120 1.550 1.280 1.810 ;
        RECT 1.275 1.075 1.865 1.180 ;
        RECT 1.450 0.970 1.865 1.075 ;
        RECT 1.600 0.760 1.865 0.970 ;
        RECT 1.600 1.810 1.865 2.180 ;
        RECT 1.705 0.340 1.865 0.760 ;
        RECT 1.705 1.550 1.865 1.810 ;
        RECT 1.705 2.180 1.865 3.020 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 2.880 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 2.880 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.140 0.335 0.640 ;
      RECT 0.175 2.295 0.335 3.220 ;
      RECT 1.195 0.140 1.355 0.640 ;
      RECT 1.195 2.295 1.355 3.220 ;
      RECT 2.215 0.140 2.375 0.640 ;
      RECT 2.215 2.295 2.375 3.220 ;
  END
END kl_inv_4

MACRO kl_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_nand2_1 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2535 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.550 0.865 1.810 ;
        RECT 0.615 1.535 0.865 1.550 ;
        RECT 0.615 1.810 0.865 1.825 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2535 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.550 1.370 1.810 ;
        RECT 1.095 1.535 1.370 1.550 ;
        RECT 1.095 1.810 1.370 1.825 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 1.405 ;
        RECT 0.175 0.340 0.335 1.115 ;
        RECT 0.175 1.405 0.335 2.020 ;
        RECT 0.175 2.020 0.845 2.180 ;
        RECT 0.685 2.180 0.845 3.020 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.920 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.920 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 2.380 0.335 3.220 ;
      RECT 1.195 0.140 1.355 0.705 ;
      RECT 1.195 2.380 1.355 3.220 ;
  END
END kl_nand2_1

MACRO kl_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_nor2_1 0 0 ;
  SIZE 1.920 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.345 1.130 ;
        RECT 0.135 1.130 0.475 1.390 ;
        RECT 0.135 1.390 0.345 1.405 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2262 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.130 1.370 1.390 ;
        RECT 1.095 1.115 1.370 1.130 ;
        RECT 1.095 1.390 1.370 1.405 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 0.340 0.845 1.600 ;
        RECT 0.685 1.600 0.985 1.760 ;
        RECT 0.825 1.760 0.985 1.810 ;
        RECT 0.825 1.810 1.100 1.955 ;
        RECT 0.825 1.955 1.355 1.970 ;
        RECT 0.940 1.970 1.355 2.180 ;
        RECT 1.095 2.180 1.355 2.245 ;
        RECT 1.195 2.245 1.355 3.020 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.920 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.920 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.140 0.335 0.685 ;
      RECT 0.175 2.295 0.335 3.220 ;
      RECT 1.195 0.140 1.355 0.685 ;
  END
END kl_nor2_1

MACRO kl_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN kl_tap 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.440 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.440 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 0.140 0.800 0.920 ;
      RECT 0.640 2.380 0.800 3.220 ;
  END
END kl_tap

MACRO kl_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN kl_tiehi 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2924 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 2.375 0.345 2.665 ;
        RECT 0.175 2.310 0.335 2.375 ;
        RECT 0.175 2.665 0.335 3.020 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.440 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.440 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.320 0.335 0.920 ;
      RECT 0.175 0.920 0.475 1.130 ;
      RECT 0.315 1.130 0.475 1.180 ;
      RECT 0.685 0.140 0.845 0.580 ;
      RECT 0.685 2.650 0.845 3.220 ;
  END
END kl_tiehi

MACRO kl_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN kl_tielo 0 0 ;
  SIZE 1.440 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1904 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.695 0.345 0.985 ;
        RECT 0.160 0.550 0.335 0.695 ;
        RECT 0.175 0.340 0.335 0.550 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 1.440 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 1.440 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 2.650 0.475 2.810 ;
      RECT 0.175 2.810 0.335 3.020 ;
      RECT 0.315 2.180 0.475 2.650 ;
      RECT 0.685 0.140 0.845 0.710 ;
      RECT 0.685 2.760 0.845 3.220 ;
  END
END kl_tielo

END LIBRARY
