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
        RECT 0.245 1.390 0.640 1.550 ;
        RECT 0.405 1.325 0.615 1.390 ;
        RECT 0.405 1.550 0.615 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6528 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.170 0.695 1.380 0.760 ;
        RECT 1.170 0.760 1.610 0.985 ;
        RECT 1.195 0.340 1.355 0.695 ;
        RECT 1.195 1.990 1.610 2.180 ;
        RECT 1.195 2.180 1.355 3.020 ;
        RECT 1.320 1.835 1.610 1.990 ;
        RECT 1.335 0.985 1.610 1.155 ;
        RECT 1.450 1.155 1.610 1.835 ;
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
      RECT 0.175 1.810 0.985 1.970 ;
      RECT 0.175 1.970 0.335 3.020 ;
      RECT 0.315 0.710 0.475 0.970 ;
      RECT 0.315 0.970 0.985 1.130 ;
      RECT 0.685 0.140 0.845 0.710 ;
      RECT 0.685 2.310 0.845 3.220 ;
      RECT 0.825 1.130 0.985 1.180 ;
      RECT 0.825 1.180 1.100 1.340 ;
      RECT 0.825 1.600 1.100 1.760 ;
      RECT 0.825 1.760 0.985 1.810 ;
      RECT 0.940 1.340 1.100 1.600 ;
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
    ANTENNAGATEAREA 0.2171 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.495 1.390 1.010 1.550 ;
        RECT 0.800 1.325 1.010 1.390 ;
        RECT 0.800 1.550 1.010 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7296 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.170 0.695 1.380 0.985 ;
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
      RECT 0.175 0.330 0.335 0.905 ;
      RECT 0.175 0.905 0.500 1.130 ;
      RECT 0.175 1.810 0.500 2.455 ;
      RECT 0.175 2.455 0.335 3.020 ;
      RECT 0.290 1.130 0.500 1.195 ;
      RECT 0.290 1.745 0.500 1.810 ;
      RECT 0.685 0.140 0.845 0.930 ;
      RECT 0.685 2.065 0.845 3.220 ;
      RECT 1.540 1.325 1.855 1.615 ;
      RECT 1.705 0.140 1.865 0.980 ;
      RECT 1.705 1.990 1.865 3.220 ;
    LAYER Via1 ;
      RECT 0.300 0.955 0.490 1.145 ;
      RECT 0.300 1.795 0.490 1.985 ;
      RECT 0.300 2.215 0.490 2.405 ;
      RECT 1.550 1.375 1.740 1.565 ;
    LAYER Metal2 ;
      RECT 0.250 0.950 0.540 1.150 ;
      RECT 0.250 1.790 0.540 1.990 ;
      RECT 0.250 2.210 1.745 2.410 ;
      RECT 0.295 1.150 0.495 1.790 ;
      RECT 1.500 1.370 1.790 1.570 ;
      RECT 1.545 1.570 1.745 2.210 ;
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
        RECT 0.185 1.325 0.500 1.615 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4592 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.680 0.695 1.890 0.760 ;
        RECT 1.680 0.760 2.005 0.985 ;
        RECT 1.705 0.340 1.865 0.695 ;
        RECT 1.705 1.180 2.885 1.340 ;
        RECT 1.705 1.340 1.865 3.020 ;
        RECT 1.845 0.985 2.005 1.180 ;
        RECT 2.725 0.340 2.885 1.180 ;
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
      RECT 0.175 2.410 0.335 3.220 ;
      RECT 0.685 0.340 0.985 0.615 ;
      RECT 0.685 0.970 1.495 1.130 ;
      RECT 0.685 1.130 0.845 3.020 ;
      RECT 0.825 0.615 0.985 0.970 ;
      RECT 1.195 0.140 1.355 0.615 ;
      RECT 1.195 2.410 1.355 3.220 ;
      RECT 1.335 1.130 1.495 1.600 ;
      RECT 2.215 0.140 2.375 0.980 ;
      RECT 2.215 1.990 2.375 3.220 ;
      RECT 3.235 0.140 3.395 0.980 ;
      RECT 3.235 1.990 3.395 3.220 ;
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
    ANTENNAGATEAREA 0.3146 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.105 1.390 9.030 1.405 ;
        RECT 6.105 1.405 9.005 1.550 ;
        RECT 7.290 1.325 8.010 1.390 ;
        RECT 7.290 1.550 8.010 1.615 ;
        RECT 7.495 1.615 7.655 1.660 ;
        RECT 8.820 1.115 9.030 1.130 ;
        RECT 8.820 1.130 9.145 1.390 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3146 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.495 2.230 1.865 2.390 ;
        RECT 0.660 1.955 0.870 2.230 ;
        RECT 1.680 1.745 1.890 2.035 ;
        RECT 1.705 2.035 1.865 2.230 ;
        RECT 3.070 1.325 3.410 1.340 ;
        RECT 3.070 1.340 3.535 1.600 ;
        RECT 3.070 1.600 3.410 1.615 ;
        RECT 3.250 1.615 3.410 1.660 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.565 0.760 1.865 0.920 ;
        RECT 1.565 0.920 1.725 1.115 ;
        RECT 1.565 1.115 1.890 1.390 ;
        RECT 1.565 1.390 2.375 1.550 ;
        RECT 1.705 0.340 1.865 0.760 ;
        RECT 2.190 2.165 2.400 2.455 ;
        RECT 2.215 1.550 2.375 2.165 ;
        RECT 2.215 2.455 2.375 3.020 ;
        RECT 4.995 2.165 5.295 2.180 ;
        RECT 4.995 2.180 5.205 2.455 ;
        RECT 5.020 2.020 5.295 2.165 ;
        RECT 5.135 1.810 6.710 1.970 ;
        RECT 5.135 1.970 5.295 2.020 ;
        RECT 6.270 0.905 6.480 1.195 ;
        RECT 6.270 1.745 6.480 1.810 ;
        RECT 6.270 1.970 6.710 2.035 ;
        RECT 6.295 0.340 6.455 0.905 ;
        RECT 6.550 2.035 6.710 2.230 ;
        RECT 6.550 2.230 6.825 2.390 ;
        RECT 6.665 2.390 6.825 2.650 ;
        RECT 6.665 2.650 6.965 2.810 ;
        RECT 6.805 2.810 6.965 3.020 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.700 1.745 2.910 2.035 ;
        RECT 2.725 2.035 2.885 3.020 ;
        RECT 3.720 0.485 3.955 0.775 ;
        RECT 3.745 0.340 3.905 0.485 ;
        RECT 7.290 0.485 7.525 0.775 ;
        RECT 7.315 0.340 7.475 0.485 ;
        RECT 7.800 1.955 8.010 2.020 ;
        RECT 7.800 2.020 8.520 2.035 ;
        RECT 7.800 2.035 8.495 2.180 ;
        RECT 7.800 2.180 8.010 2.245 ;
        RECT 8.310 1.745 8.520 2.020 ;
        RECT 8.335 2.180 8.495 3.020 ;
    END
  END BN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3024 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.625 1.600 4.925 1.760 ;
        RECT 4.625 1.760 4.785 2.650 ;
        RECT 4.625 2.650 4.925 2.810 ;
        RECT 4.740 1.115 4.950 1.405 ;
        RECT 4.765 0.340 5.435 0.500 ;
        RECT 4.765 0.500 4.925 1.115 ;
        RECT 4.765 1.405 4.925 1.600 ;
        RECT 4.765 2.810 4.925 3.020 ;
        RECT 5.275 0.500 5.435 0.640 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3024 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.865 2.650 10.165 2.810 ;
        RECT 9.865 2.810 10.025 3.020 ;
        RECT 9.980 1.535 10.535 1.550 ;
        RECT 9.980 1.550 10.190 1.825 ;
        RECT 10.005 1.390 10.535 1.535 ;
        RECT 10.005 1.825 10.165 2.650 ;
        RECT 10.375 0.340 10.535 1.390 ;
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
      RECT 0.175 0.140 0.335 0.640 ;
      RECT 0.175 2.750 0.335 3.220 ;
      RECT 0.290 1.325 0.500 1.615 ;
      RECT 0.315 0.970 0.705 1.130 ;
      RECT 0.315 1.130 0.475 1.325 ;
      RECT 0.520 2.585 0.730 2.650 ;
      RECT 0.520 2.650 0.845 2.875 ;
      RECT 0.545 0.550 0.870 0.775 ;
      RECT 0.545 0.775 0.705 0.970 ;
      RECT 0.660 0.485 0.870 0.550 ;
      RECT 0.685 0.340 0.845 0.485 ;
      RECT 0.685 2.875 0.845 3.020 ;
      RECT 1.170 0.905 1.380 1.195 ;
      RECT 1.195 0.340 1.355 0.905 ;
      RECT 1.195 2.700 1.355 3.220 ;
      RECT 1.540 2.585 1.750 2.650 ;
      RECT 1.540 2.650 1.865 2.875 ;
      RECT 1.705 2.875 1.865 3.020 ;
      RECT 2.050 0.485 3.025 0.500 ;
      RECT 2.050 0.500 2.260 0.775 ;
      RECT 2.075 0.340 3.025 0.485 ;
      RECT 2.075 0.775 2.235 1.180 ;
      RECT 2.815 0.970 3.075 1.130 ;
      RECT 2.865 0.500 3.025 0.970 ;
      RECT 3.235 0.340 3.395 0.550 ;
      RECT 3.235 0.550 3.535 0.710 ;
      RECT 3.235 2.650 3.535 2.810 ;
      RECT 3.235 2.810 3.395 3.020 ;
      RECT 3.375 0.710 3.535 0.970 ;
      RECT 3.375 0.970 4.415 1.130 ;
      RECT 3.375 2.020 4.415 2.180 ;
      RECT 3.375 2.180 3.535 2.650 ;
      RECT 3.745 2.700 3.905 3.220 ;
      RECT 4.255 0.140 4.415 0.640 ;
      RECT 4.255 1.130 4.555 1.390 ;
      RECT 4.255 1.390 4.415 2.020 ;
      RECT 4.255 2.700 4.415 3.220 ;
      RECT 5.135 1.340 5.295 1.390 ;
      RECT 5.135 1.390 5.715 1.550 ;
      RECT 5.135 1.550 5.295 1.600 ;
      RECT 5.275 2.700 5.435 3.220 ;
      RECT 5.505 1.325 5.715 1.390 ;
      RECT 5.505 1.550 5.715 1.615 ;
      RECT 5.530 0.970 6.085 1.130 ;
      RECT 5.530 1.130 5.690 1.325 ;
      RECT 5.760 2.165 5.970 2.230 ;
      RECT 5.760 2.230 6.315 2.390 ;
      RECT 5.760 2.390 5.970 2.455 ;
      RECT 5.785 0.340 5.945 0.550 ;
      RECT 5.785 0.550 6.085 0.710 ;
      RECT 5.785 2.700 5.945 3.220 ;
      RECT 5.925 0.710 6.085 0.970 ;
      RECT 6.155 2.390 6.315 2.650 ;
      RECT 6.155 2.650 6.455 2.810 ;
      RECT 6.295 2.810 6.455 3.020 ;
      RECT 6.665 0.920 6.990 0.970 ;
      RECT 6.665 0.970 8.635 1.130 ;
      RECT 6.665 1.130 6.990 1.180 ;
      RECT 6.780 0.905 6.990 0.920 ;
      RECT 6.780 1.180 6.990 1.195 ;
      RECT 7.290 2.165 7.500 2.455 ;
      RECT 7.315 2.455 7.475 3.020 ;
      RECT 7.800 0.485 8.035 0.775 ;
      RECT 7.825 0.340 7.985 0.485 ;
      RECT 7.825 2.750 7.985 3.220 ;
      RECT 8.475 0.760 9.005 0.920 ;
      RECT 8.475 0.920 8.635 0.970 ;
      RECT 8.475 1.130 8.635 1.180 ;
      RECT 8.845 0.340 9.005 0.760 ;
      RECT 8.845 2.650 9.145 2.810 ;
      RECT 8.845 2.810 9.005 3.020 ;
      RECT 8.985 2.020 9.260 2.180 ;
      RECT 8.985 2.180 9.145 2.650 ;
      RECT 9.100 1.810 9.515 1.970 ;
      RECT 9.100 1.970 9.260 2.020 ;
      RECT 9.355 0.140 9.515 0.640 ;
      RECT 9.355 0.970 10.165 1.130 ;
      RECT 9.355 1.130 9.515 1.810 ;
      RECT 9.355 2.700 9.515 3.220 ;
      RECT 9.435 2.230 9.825 2.390 ;
      RECT 9.470 2.165 9.680 2.230 ;
      RECT 9.470 2.390 9.680 2.460 ;
      RECT 9.530 0.855 10.165 0.970 ;
      RECT 9.700 0.485 9.910 0.550 ;
      RECT 9.700 0.550 10.165 0.855 ;
      RECT 10.005 1.130 10.165 1.180 ;
      RECT 10.375 2.700 10.535 3.220 ;
    LAYER Via1 ;
      RECT 0.300 1.375 0.490 1.565 ;
      RECT 0.530 2.635 0.720 2.825 ;
      RECT 0.670 0.535 0.860 0.725 ;
      RECT 1.180 0.955 1.370 1.145 ;
      RECT 1.550 2.635 1.740 2.825 ;
      RECT 1.690 1.795 1.880 1.985 ;
      RECT 2.060 0.535 2.250 0.725 ;
      RECT 2.200 2.215 2.390 2.405 ;
      RECT 2.710 1.795 2.900 1.985 ;
      RECT 3.080 1.375 3.270 1.565 ;
      RECT 3.730 0.535 3.920 0.725 ;
      RECT 5.005 2.215 5.195 2.405 ;
      RECT 5.515 1.375 5.705 1.565 ;
      RECT 5.770 2.215 5.960 2.405 ;
      RECT 6.280 0.955 6.470 1.145 ;
      RECT 6.280 1.795 6.470 1.985 ;
      RECT 6.790 0.955 6.980 1.145 ;
      RECT 7.300 0.535 7.490 0.725 ;
      RECT 7.300 1.375 7.490 1.565 ;
      RECT 7.300 2.215 7.490 2.405 ;
      RECT 7.810 0.535 8.000 0.725 ;
      RECT 7.810 1.375 8.000 1.565 ;
      RECT 8.320 1.795 8.510 1.985 ;
      RECT 9.480 2.215 9.670 2.405 ;
      RECT 9.710 0.535 9.900 0.725 ;
    LAYER Metal2 ;
      RECT 0.155 1.370 0.540 1.570 ;
      RECT 0.155 1.570 0.355 2.630 ;
      RECT 0.155 2.630 0.770 2.830 ;
      RECT 0.620 0.530 2.300 0.730 ;
      RECT 1.130 0.950 1.420 1.150 ;
      RECT 1.175 1.150 1.375 2.210 ;
      RECT 1.175 2.210 1.630 2.410 ;
      RECT 1.430 2.410 1.630 2.630 ;
      RECT 1.430 2.630 9.675 2.830 ;
      RECT 1.640 1.790 2.395 1.990 ;
      RECT 2.150 2.210 5.245 2.410 ;
      RECT 2.195 1.370 3.320 1.570 ;
      RECT 2.195 1.570 2.395 1.790 ;
      RECT 2.660 1.790 3.925 1.990 ;
      RECT 3.680 0.530 7.540 0.730 ;
      RECT 3.725 0.730 3.925 1.790 ;
      RECT 5.465 1.370 5.755 1.570 ;
      RECT 5.510 1.570 5.710 2.210 ;
      RECT 5.510 2.210 6.010 2.410 ;
      RECT 6.230 0.950 6.520 1.150 ;
      RECT 6.230 1.790 6.520 1.990 ;
      RECT 6.275 1.150 6.475 1.790 ;
      RECT 6.740 0.950 7.030 1.150 ;
      RECT 6.785 1.150 6.985 2.210 ;
      RECT 6.785 2.210 7.540 2.410 ;
      RECT 7.250 1.370 8.050 1.570 ;
      RECT 7.295 0.730 7.495 0.950 ;
      RECT 7.295 0.950 8.515 1.150 ;
      RECT 7.760 0.530 9.950 0.730 ;
      RECT 8.270 1.790 8.560 1.990 ;
      RECT 8.315 1.150 8.515 1.790 ;
      RECT 9.430 2.210 9.720 2.410 ;
      RECT 9.475 2.410 9.675 2.630 ;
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
        RECT 0.520 1.325 0.835 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6596 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.150 0.695 0.360 0.985 ;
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
      RECT 0.685 0.140 0.845 0.955 ;
      RECT 0.685 1.955 0.845 3.220 ;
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
        RECT 0.185 1.325 0.500 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.660 0.695 0.870 0.985 ;
        RECT 0.685 0.340 0.845 0.695 ;
        RECT 0.685 0.985 0.845 3.020 ;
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
      RECT 0.175 0.140 0.335 0.980 ;
      RECT 0.175 1.955 0.335 3.220 ;
      RECT 1.195 0.140 1.355 0.980 ;
      RECT 1.195 1.955 1.355 3.220 ;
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
        RECT 0.185 1.325 0.500 1.615 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.5124 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.660 0.695 0.870 0.760 ;
        RECT 0.660 0.760 0.985 0.985 ;
        RECT 0.685 0.340 0.845 0.695 ;
        RECT 0.685 1.180 1.865 1.340 ;
        RECT 0.685 1.340 0.845 3.020 ;
        RECT 0.825 0.985 0.985 1.180 ;
        RECT 1.705 0.340 1.865 1.180 ;
        RECT 1.705 1.340 1.865 3.020 ;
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
      RECT 0.175 0.140 0.335 0.980 ;
      RECT 0.175 1.955 0.335 3.220 ;
      RECT 1.195 0.140 1.355 0.980 ;
      RECT 1.195 1.955 1.355 3.220 ;
      RECT 2.215 0.140 2.375 0.980 ;
      RECT 2.215 1.955 2.375 3.220 ;
  END
END kl_inv_4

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
        RECT 0.150 2.375 0.360 2.665 ;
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
      RECT 0.175 0.320 0.335 0.340 ;
      RECT 0.175 0.340 0.475 0.580 ;
      RECT 0.315 0.580 0.475 1.180 ;
      RECT 0.685 0.140 0.845 0.580 ;
      RECT 0.685 2.310 0.845 3.220 ;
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
        RECT 0.150 0.695 0.360 0.985 ;
        RECT 0.175 0.340 0.335 0.695 ;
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
      RECT 0.175 2.760 0.475 3.020 ;
      RECT 0.315 2.180 0.475 2.760 ;
      RECT 0.685 0.140 0.845 0.710 ;
      RECT 0.685 2.760 0.845 3.220 ;
  END
END kl_tielo

END LIBRARY
