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
    ANTENNAGATEAREA 0.1196 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.955 0.730 2.245 ;
        RECT 0.545 1.760 0.705 1.955 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4828 LAYER Metal1 ;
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
      RECT 0.175 0.340 0.475 0.610 ;
      RECT 0.175 0.970 0.985 1.130 ;
      RECT 0.175 1.130 0.335 3.020 ;
      RECT 0.315 0.610 0.475 0.970 ;
      RECT 0.685 0.140 0.845 0.610 ;
      RECT 0.685 2.630 0.845 3.220 ;
      RECT 0.825 1.130 0.985 1.390 ;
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
    ANTENNAGATEAREA 0.1846 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.290 1.535 0.605 1.825 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5396 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.170 0.695 1.380 0.760 ;
        RECT 1.170 0.760 1.495 0.970 ;
        RECT 1.170 0.970 1.890 0.985 ;
        RECT 1.195 0.340 1.355 0.695 ;
        RECT 1.195 2.230 1.520 2.455 ;
        RECT 1.195 2.455 1.355 3.020 ;
        RECT 1.310 2.165 1.520 2.230 ;
        RECT 1.335 0.985 1.890 1.130 ;
        RECT 1.680 0.905 1.890 0.970 ;
        RECT 1.680 1.130 1.890 1.195 ;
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
      RECT 0.175 0.550 0.475 0.710 ;
      RECT 0.175 2.230 0.500 2.455 ;
      RECT 0.175 2.455 0.335 3.020 ;
      RECT 0.290 2.165 0.500 2.230 ;
      RECT 0.315 0.710 0.475 0.970 ;
      RECT 0.315 0.970 0.590 1.130 ;
      RECT 0.430 1.130 0.590 1.180 ;
      RECT 0.430 1.180 1.035 1.285 ;
      RECT 0.430 1.285 1.210 1.340 ;
      RECT 0.685 0.140 0.845 0.710 ;
      RECT 0.685 2.310 0.845 3.220 ;
      RECT 0.800 1.340 1.210 1.390 ;
      RECT 0.800 1.390 1.545 1.550 ;
      RECT 0.800 1.550 1.010 1.615 ;
      RECT 1.705 0.140 1.865 0.710 ;
      RECT 1.705 2.310 1.865 3.220 ;
    LAYER Via1 ;
      RECT 0.300 2.215 0.490 2.405 ;
      RECT 0.810 1.375 1.000 1.565 ;
      RECT 1.320 2.215 1.510 2.405 ;
      RECT 1.690 0.955 1.880 1.145 ;
    LAYER Metal2 ;
      RECT 0.250 2.210 1.005 2.410 ;
      RECT 0.760 1.370 1.050 1.570 ;
      RECT 0.805 1.570 1.005 2.210 ;
      RECT 1.270 2.210 1.745 2.410 ;
      RECT 1.545 1.370 1.885 1.570 ;
      RECT 1.545 1.570 1.745 2.210 ;
      RECT 1.640 0.950 1.930 1.150 ;
      RECT 1.685 1.150 1.885 1.370 ;
  END
END kl_buf_2

MACRO kl_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN kl_buf_4 0 0 ;
  SIZE 3.360 BY 3.360 ;
  SYMMETRY X Y ;
  SITE kl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1846 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.115 0.835 1.405 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0792 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 0.340 1.355 0.550 ;
        RECT 1.195 0.550 1.495 0.695 ;
        RECT 1.195 0.695 1.520 0.710 ;
        RECT 1.195 2.230 1.520 2.455 ;
        RECT 1.195 2.455 1.355 3.020 ;
        RECT 1.310 0.710 1.520 0.970 ;
        RECT 1.310 0.970 2.515 0.985 ;
        RECT 1.310 2.165 1.520 2.230 ;
        RECT 1.335 0.985 2.515 1.130 ;
        RECT 2.215 0.340 2.375 0.970 ;
        RECT 2.215 2.230 2.540 2.455 ;
        RECT 2.215 2.455 2.375 3.020 ;
        RECT 2.330 2.165 2.540 2.230 ;
        RECT 2.355 1.130 2.515 1.180 ;
        RECT 2.355 1.180 2.630 1.325 ;
        RECT 2.355 1.325 2.770 1.340 ;
        RECT 2.470 1.340 2.770 1.550 ;
        RECT 2.560 1.550 2.770 1.615 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.220 3.360 3.500 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.140 3.360 0.140 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.340 0.335 1.600 ;
      RECT 0.175 1.600 0.475 1.760 ;
      RECT 0.175 2.020 0.475 2.180 ;
      RECT 0.175 2.180 0.335 3.020 ;
      RECT 0.315 1.760 0.475 1.810 ;
      RECT 0.315 1.810 1.355 1.970 ;
      RECT 0.315 1.970 0.475 2.020 ;
      RECT 0.685 0.140 0.845 0.710 ;
      RECT 0.685 2.310 0.845 3.220 ;
      RECT 0.825 1.760 0.985 1.810 ;
      RECT 0.825 1.970 0.985 2.020 ;
      RECT 1.195 1.600 2.120 1.760 ;
      RECT 1.195 1.760 1.495 1.810 ;
      RECT 1.335 1.550 1.495 1.600 ;
      RECT 1.705 0.140 1.865 0.710 ;
      RECT 1.705 2.310 1.865 3.220 ;
      RECT 1.845 1.550 2.005 1.600 ;
      RECT 1.845 1.760 2.120 1.810 ;
      RECT 1.960 1.810 2.565 1.970 ;
      RECT 2.725 0.140 2.885 0.710 ;
      RECT 2.725 2.310 2.885 3.220 ;
    LAYER Via1 ;
      RECT 1.320 2.215 1.510 2.405 ;
      RECT 2.340 2.215 2.530 2.405 ;
      RECT 2.570 1.375 2.760 1.565 ;
    LAYER Metal2 ;
      RECT 1.270 2.210 2.580 2.410 ;
      RECT 2.335 1.790 2.765 1.990 ;
      RECT 2.335 1.990 2.535 2.210 ;
      RECT 2.520 1.370 2.810 1.570 ;
      RECT 2.565 1.570 2.765 1.790 ;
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
    ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.645 1.760 5.805 1.810 ;
        RECT 5.645 1.810 6.965 1.955 ;
        RECT 5.645 1.955 6.990 1.970 ;
        RECT 5.645 1.970 5.805 2.020 ;
        RECT 6.780 1.970 7.105 2.020 ;
        RECT 6.780 2.020 7.985 2.180 ;
        RECT 6.780 2.180 7.105 2.230 ;
        RECT 6.780 2.230 6.990 2.245 ;
        RECT 7.825 2.180 8.125 2.390 ;
        RECT 7.965 2.390 8.125 2.440 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.170 1.955 4.095 1.970 ;
        RECT 1.170 1.970 1.380 2.245 ;
        RECT 1.195 1.810 4.095 1.955 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1092 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.190 1.955 9.505 2.245 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.1092 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.880 1.395 5.090 1.825 ;
    END
  END BN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3024 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.150 0.695 0.360 0.985 ;
        RECT 0.175 0.340 0.335 0.695 ;
        RECT 0.175 0.985 0.335 1.600 ;
        RECT 0.175 1.600 0.845 1.760 ;
        RECT 0.685 1.760 0.845 3.020 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3024 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.840 1.535 10.535 1.550 ;
        RECT 9.840 1.550 10.050 1.825 ;
        RECT 9.865 1.390 10.535 1.535 ;
        RECT 9.865 1.825 10.025 3.020 ;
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
      RECT 0.175 2.700 0.335 3.220 ;
      RECT 0.185 2.165 0.500 2.455 ;
      RECT 0.925 0.905 1.240 1.195 ;
      RECT 1.195 0.140 1.355 0.640 ;
      RECT 1.195 2.700 1.355 3.220 ;
      RECT 1.425 1.325 3.025 1.340 ;
      RECT 1.425 1.340 1.635 1.615 ;
      RECT 1.450 1.180 3.025 1.325 ;
      RECT 1.565 0.550 1.865 0.710 ;
      RECT 1.565 0.710 1.725 1.180 ;
      RECT 1.680 2.165 1.890 2.455 ;
      RECT 1.705 0.340 1.865 0.550 ;
      RECT 1.705 2.455 1.865 3.020 ;
      RECT 2.215 0.340 2.375 0.485 ;
      RECT 2.215 0.485 2.540 0.710 ;
      RECT 2.215 2.700 2.375 3.220 ;
      RECT 2.330 0.710 2.540 0.775 ;
      RECT 2.560 2.165 2.770 2.230 ;
      RECT 2.560 2.230 2.885 2.455 ;
      RECT 2.725 0.340 3.140 0.485 ;
      RECT 2.725 0.485 3.165 0.640 ;
      RECT 2.725 2.455 2.885 3.020 ;
      RECT 2.840 0.640 3.165 0.775 ;
      RECT 2.865 1.130 3.025 1.180 ;
      RECT 2.865 1.340 3.025 1.390 ;
      RECT 2.865 1.390 4.605 1.550 ;
      RECT 3.070 2.165 3.280 2.230 ;
      RECT 3.070 2.230 4.185 2.390 ;
      RECT 3.070 2.390 3.280 2.455 ;
      RECT 3.095 2.455 3.255 2.650 ;
      RECT 3.095 2.650 3.395 2.810 ;
      RECT 3.235 2.810 3.395 3.020 ;
      RECT 3.745 0.340 3.905 0.760 ;
      RECT 3.745 0.760 4.045 0.920 ;
      RECT 3.745 2.700 3.905 3.220 ;
      RECT 3.885 0.920 4.045 0.970 ;
      RECT 3.885 0.970 5.445 1.025 ;
      RECT 3.885 1.025 5.435 1.130 ;
      RECT 3.975 2.165 4.185 2.230 ;
      RECT 3.975 2.390 4.185 2.455 ;
      RECT 4.255 0.340 4.415 0.485 ;
      RECT 4.255 0.485 4.580 0.710 ;
      RECT 4.255 2.650 4.555 2.810 ;
      RECT 4.255 2.810 4.415 3.020 ;
      RECT 4.370 0.710 4.580 0.775 ;
      RECT 4.370 1.745 4.580 2.035 ;
      RECT 4.395 2.035 4.555 2.650 ;
      RECT 4.765 0.140 4.925 0.640 ;
      RECT 4.765 2.650 5.065 2.810 ;
      RECT 4.765 2.810 4.925 3.020 ;
      RECT 4.905 2.230 6.315 2.390 ;
      RECT 4.905 2.390 5.065 2.650 ;
      RECT 5.020 2.020 5.435 2.230 ;
      RECT 5.135 0.760 5.435 0.865 ;
      RECT 5.135 0.865 5.445 0.970 ;
      RECT 5.275 0.340 5.435 0.760 ;
      RECT 5.275 1.130 5.435 2.020 ;
      RECT 5.275 2.700 5.435 3.220 ;
      RECT 5.645 0.550 5.945 0.710 ;
      RECT 5.645 0.710 5.805 1.390 ;
      RECT 5.645 1.390 6.340 1.550 ;
      RECT 5.735 2.585 5.970 2.875 ;
      RECT 5.785 0.340 5.945 0.550 ;
      RECT 5.785 2.875 5.945 3.020 ;
      RECT 6.105 0.970 6.965 1.130 ;
      RECT 6.130 1.325 6.340 1.390 ;
      RECT 6.130 1.550 6.340 1.615 ;
      RECT 6.155 2.390 6.315 2.440 ;
      RECT 6.155 2.440 6.455 2.600 ;
      RECT 6.295 2.600 6.455 3.020 ;
      RECT 6.805 0.340 6.965 0.970 ;
      RECT 6.805 1.130 6.965 1.180 ;
      RECT 6.805 1.180 7.105 1.325 ;
      RECT 6.805 1.325 7.130 1.340 ;
      RECT 6.805 2.700 6.965 3.220 ;
      RECT 6.920 1.340 7.130 1.390 ;
      RECT 6.920 1.390 7.475 1.550 ;
      RECT 6.920 1.550 7.130 1.615 ;
      RECT 7.290 0.905 7.500 0.970 ;
      RECT 7.290 0.970 8.240 1.130 ;
      RECT 7.290 1.130 7.500 1.195 ;
      RECT 7.290 2.585 7.525 2.875 ;
      RECT 7.315 0.140 7.475 0.640 ;
      RECT 7.315 1.550 7.475 1.600 ;
      RECT 7.315 1.600 8.355 1.625 ;
      RECT 7.315 1.625 8.495 1.760 ;
      RECT 7.315 2.875 7.475 3.020 ;
      RECT 7.825 0.340 7.985 0.970 ;
      RECT 7.825 2.700 7.985 3.220 ;
      RECT 8.080 1.130 8.240 1.180 ;
      RECT 8.080 1.180 9.005 1.340 ;
      RECT 8.195 1.760 8.635 1.970 ;
      RECT 8.335 0.340 8.495 0.485 ;
      RECT 8.335 0.485 8.660 0.710 ;
      RECT 8.335 2.650 8.660 2.875 ;
      RECT 8.335 2.875 8.495 3.020 ;
      RECT 8.450 0.710 8.660 0.775 ;
      RECT 8.450 2.585 8.660 2.650 ;
      RECT 8.475 1.970 8.635 2.020 ;
      RECT 8.845 0.340 9.005 1.180 ;
      RECT 8.845 1.340 9.005 3.020 ;
      RECT 9.330 1.325 9.540 1.340 ;
      RECT 9.330 1.340 9.655 1.600 ;
      RECT 9.330 1.600 9.540 1.615 ;
      RECT 9.355 0.140 9.515 0.640 ;
      RECT 9.355 2.700 9.515 3.220 ;
      RECT 9.875 0.905 10.190 1.195 ;
      RECT 10.210 2.165 10.550 2.180 ;
      RECT 10.210 2.180 10.420 2.455 ;
      RECT 10.235 1.810 10.560 2.035 ;
      RECT 10.235 2.035 10.550 2.165 ;
      RECT 10.350 1.745 10.560 1.810 ;
      RECT 10.375 2.700 10.535 3.220 ;
    LAYER Via1 ;
      RECT 0.300 2.215 0.490 2.405 ;
      RECT 1.040 0.955 1.230 1.145 ;
      RECT 1.435 1.375 1.625 1.565 ;
      RECT 1.690 2.215 1.880 2.405 ;
      RECT 2.340 0.535 2.530 0.725 ;
      RECT 2.570 2.215 2.760 2.405 ;
      RECT 2.965 0.535 3.155 0.725 ;
      RECT 3.080 2.215 3.270 2.405 ;
      RECT 3.985 2.215 4.175 2.405 ;
      RECT 4.380 0.535 4.570 0.725 ;
      RECT 4.380 1.795 4.570 1.985 ;
      RECT 5.770 2.635 5.960 2.825 ;
      RECT 6.140 1.375 6.330 1.565 ;
      RECT 6.930 1.375 7.120 1.565 ;
      RECT 7.300 0.955 7.490 1.145 ;
      RECT 7.300 2.635 7.490 2.825 ;
      RECT 8.460 0.535 8.650 0.725 ;
      RECT 8.460 2.635 8.650 2.825 ;
      RECT 9.340 1.375 9.530 1.565 ;
      RECT 9.990 0.955 10.180 1.145 ;
      RECT 10.220 2.215 10.410 2.405 ;
      RECT 10.360 1.795 10.550 1.985 ;
    LAYER Metal2 ;
      RECT 0.250 2.210 0.540 2.410 ;
      RECT 0.295 2.410 0.495 2.630 ;
      RECT 0.295 2.630 6.335 2.830 ;
      RECT 0.990 0.950 2.765 1.150 ;
      RECT 1.385 1.370 1.885 1.570 ;
      RECT 1.640 2.210 1.930 2.410 ;
      RECT 1.685 1.570 1.885 2.210 ;
      RECT 2.290 0.530 2.580 0.730 ;
      RECT 2.335 0.730 2.535 0.950 ;
      RECT 2.520 2.210 2.810 2.410 ;
      RECT 2.565 1.150 2.765 2.210 ;
      RECT 2.915 0.530 3.275 0.730 ;
      RECT 3.030 2.210 3.320 2.410 ;
      RECT 3.075 0.730 3.275 2.210 ;
      RECT 3.935 2.210 5.825 2.410 ;
      RECT 4.330 0.530 8.005 0.730 ;
      RECT 4.330 1.790 4.620 1.990 ;
      RECT 4.375 0.730 4.575 1.790 ;
      RECT 5.625 0.950 7.540 1.150 ;
      RECT 5.625 1.150 5.825 2.210 ;
      RECT 6.090 1.370 6.380 1.570 ;
      RECT 6.135 1.570 6.335 2.630 ;
      RECT 6.880 1.370 7.495 1.570 ;
      RECT 7.250 2.630 7.540 2.830 ;
      RECT 7.295 1.570 7.495 2.630 ;
      RECT 7.805 0.730 8.005 0.950 ;
      RECT 7.805 0.950 9.280 1.150 ;
      RECT 8.410 0.530 9.790 0.730 ;
      RECT 8.410 2.630 10.415 2.830 ;
      RECT 9.080 1.150 9.280 1.370 ;
      RECT 9.080 1.370 9.580 1.570 ;
      RECT 9.590 0.730 9.790 0.950 ;
      RECT 9.590 0.950 10.555 1.150 ;
      RECT 10.170 2.210 10.460 2.410 ;
      RECT 10.215 2.410 10.415 2.630 ;
      RECT 10.310 1.790 10.600 1.990 ;
      RECT 10.355 1.150 10.555 1.790 ;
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
    ANTENNAGATEAREA 0.1846 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.520 1.115 0.835 1.405 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4828 LAYER Metal1 ;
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
      RECT 0.685 0.140 0.845 0.710 ;
      RECT 0.685 2.310 0.845 3.220 ;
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
    ANTENNAGATEAREA 0.3692 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.290 1.115 0.500 1.390 ;
        RECT 0.290 1.390 0.985 1.405 ;
        RECT 0.315 1.405 0.985 1.550 ;
        RECT 0.315 1.550 0.475 1.600 ;
        RECT 0.825 1.340 0.985 1.390 ;
        RECT 0.825 1.550 0.985 1.600 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5396 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.660 0.695 0.870 0.760 ;
        RECT 0.660 0.760 0.985 0.970 ;
        RECT 0.660 0.970 1.355 0.985 ;
        RECT 0.685 0.340 0.845 0.695 ;
        RECT 0.685 1.810 1.355 1.970 ;
        RECT 0.685 1.970 0.845 3.020 ;
        RECT 0.825 0.985 1.355 1.130 ;
        RECT 1.195 1.130 1.355 1.810 ;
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
      RECT 0.175 0.140 0.335 0.710 ;
      RECT 0.175 2.310 0.335 3.220 ;
      RECT 1.195 0.140 1.355 0.710 ;
      RECT 1.195 2.310 1.355 3.220 ;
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
    ANTENNAGATEAREA 0.7384 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 1.760 0.475 1.810 ;
        RECT 0.315 1.810 2.055 1.970 ;
        RECT 0.315 1.970 0.475 2.020 ;
        RECT 1.170 1.535 1.380 1.600 ;
        RECT 1.170 1.600 1.545 1.705 ;
        RECT 1.170 1.705 1.720 1.810 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0792 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.685 0.340 0.845 0.550 ;
        RECT 0.685 0.550 0.985 0.695 ;
        RECT 0.685 0.695 1.010 0.710 ;
        RECT 0.685 2.230 1.010 2.455 ;
        RECT 0.685 2.455 0.845 3.020 ;
        RECT 0.800 0.710 1.010 0.970 ;
        RECT 0.800 0.970 1.355 0.985 ;
        RECT 0.800 2.165 1.010 2.230 ;
        RECT 0.825 0.985 1.355 1.130 ;
        RECT 1.195 1.130 1.355 1.180 ;
        RECT 1.195 1.180 2.120 1.325 ;
        RECT 1.195 1.325 2.145 1.340 ;
        RECT 1.705 0.340 1.865 1.180 ;
        RECT 1.705 2.230 2.030 2.455 ;
        RECT 1.705 2.455 1.865 3.020 ;
        RECT 1.820 2.165 2.030 2.230 ;
        RECT 1.935 1.340 2.145 1.615 ;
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
      RECT 0.175 0.140 0.335 0.710 ;
      RECT 0.175 2.310 0.335 3.220 ;
      RECT 1.195 0.140 1.355 0.710 ;
      RECT 1.195 2.310 1.355 3.220 ;
      RECT 2.215 0.140 2.375 0.710 ;
      RECT 2.215 2.310 2.375 3.220 ;
    LAYER Via1 ;
      RECT 0.810 2.215 1.000 2.405 ;
      RECT 1.830 2.215 2.020 2.405 ;
      RECT 1.945 1.375 2.135 1.565 ;
    LAYER Metal2 ;
      RECT 0.760 2.210 2.070 2.410 ;
      RECT 1.825 1.370 2.185 1.570 ;
      RECT 1.825 1.570 2.025 2.210 ;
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
