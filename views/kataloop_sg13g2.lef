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
    ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.155 1.760 6.315 1.810 ;
        RECT 6.155 1.810 7.845 1.970 ;
        RECT 6.155 1.970 6.315 2.020 ;
        RECT 7.685 1.600 9.540 1.760 ;
        RECT 7.685 1.760 7.845 1.810 ;
        RECT 9.330 1.535 9.540 1.600 ;
        RECT 9.330 1.760 9.540 1.825 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.150 1.535 0.360 1.825 ;
        RECT 0.175 1.825 0.335 2.020 ;
        RECT 0.175 2.020 0.475 2.165 ;
        RECT 0.175 2.165 0.500 2.180 ;
        RECT 0.290 2.180 0.500 2.455 ;
        RECT 1.170 2.165 1.380 2.180 ;
        RECT 1.170 2.180 1.495 2.230 ;
        RECT 1.170 2.230 2.005 2.390 ;
        RECT 1.170 2.390 1.495 2.440 ;
        RECT 1.170 2.440 1.380 2.455 ;
        RECT 1.845 1.810 3.585 1.970 ;
        RECT 1.845 1.970 2.005 2.230 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.705 0.340 2.885 0.485 ;
        RECT 1.705 0.485 2.910 0.500 ;
        RECT 1.705 0.500 1.865 0.640 ;
        RECT 2.190 0.695 2.400 0.985 ;
        RECT 2.215 0.500 2.375 0.695 ;
        RECT 2.215 2.230 2.655 2.455 ;
        RECT 2.215 2.455 2.490 2.625 ;
        RECT 2.215 2.625 2.375 3.020 ;
        RECT 2.445 2.165 2.655 2.230 ;
        RECT 2.700 0.500 2.910 0.775 ;
        RECT 6.130 0.485 6.455 0.710 ;
        RECT 6.130 0.710 6.340 0.775 ;
        RECT 6.295 0.340 6.455 0.485 ;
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
        RECT 3.580 0.905 3.790 1.195 ;
        RECT 3.605 0.550 3.905 0.710 ;
        RECT 3.605 0.710 3.765 0.905 ;
        RECT 3.745 0.340 3.905 0.550 ;
        RECT 5.505 1.325 5.715 1.390 ;
        RECT 5.505 1.390 6.315 1.550 ;
        RECT 5.505 1.550 5.715 1.615 ;
        RECT 6.155 0.970 6.850 0.985 ;
        RECT 6.155 0.985 6.825 1.130 ;
        RECT 6.155 1.130 6.315 1.390 ;
        RECT 6.640 0.695 6.850 0.970 ;
        RECT 6.665 0.340 7.475 0.485 ;
        RECT 6.665 0.485 7.500 0.500 ;
        RECT 6.665 0.500 6.825 0.695 ;
        RECT 7.290 0.500 7.500 0.775 ;
        RECT 8.310 2.585 8.545 2.875 ;
        RECT 8.335 2.875 8.495 3.020 ;
    END
  END BN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3024 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.625 1.600 4.925 1.760 ;
        RECT 4.625 1.760 4.785 2.220 ;
        RECT 4.625 2.220 4.910 2.375 ;
        RECT 4.625 2.375 5.090 2.665 ;
        RECT 4.625 2.665 5.065 2.810 ;
        RECT 4.765 0.340 5.435 0.500 ;
        RECT 4.765 0.500 4.925 1.600 ;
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
      RECT 0.175 0.140 0.335 0.640 ;
      RECT 0.175 2.700 0.335 3.220 ;
      RECT 0.660 0.485 0.870 0.775 ;
      RECT 0.685 0.340 0.845 0.485 ;
      RECT 0.685 0.775 0.845 3.020 ;
      RECT 1.170 0.905 1.380 1.195 ;
      RECT 1.195 0.340 1.355 0.905 ;
      RECT 1.195 2.700 1.355 3.220 ;
      RECT 1.680 0.905 1.890 1.130 ;
      RECT 1.680 1.130 2.005 1.180 ;
      RECT 1.680 1.180 3.025 1.195 ;
      RECT 1.680 2.585 1.915 2.875 ;
      RECT 1.705 1.195 3.025 1.340 ;
      RECT 1.705 2.875 1.865 3.020 ;
      RECT 1.845 1.340 2.005 1.390 ;
      RECT 2.865 1.130 3.025 1.180 ;
      RECT 2.865 1.340 3.025 1.390 ;
      RECT 3.235 0.340 3.395 1.390 ;
      RECT 3.235 1.390 4.415 1.550 ;
      RECT 3.235 2.650 3.535 2.810 ;
      RECT 3.235 2.810 3.395 3.020 ;
      RECT 3.375 2.230 4.160 2.390 ;
      RECT 3.375 2.390 3.535 2.650 ;
      RECT 3.745 2.700 3.905 3.220 ;
      RECT 4.000 1.550 4.160 2.230 ;
      RECT 4.255 0.140 4.415 0.640 ;
      RECT 4.255 1.180 4.555 1.390 ;
      RECT 4.255 2.700 4.415 3.220 ;
      RECT 4.395 1.130 4.555 1.180 ;
      RECT 5.135 0.920 5.295 0.970 ;
      RECT 5.135 0.970 5.945 1.130 ;
      RECT 5.135 1.130 5.295 1.810 ;
      RECT 5.135 1.810 5.435 1.970 ;
      RECT 5.275 1.970 5.435 2.230 ;
      RECT 5.275 2.230 6.315 2.390 ;
      RECT 5.275 2.700 5.435 3.220 ;
      RECT 5.785 0.340 5.945 0.970 ;
      RECT 5.785 2.700 5.945 3.220 ;
      RECT 6.155 2.390 6.315 2.650 ;
      RECT 6.155 2.650 6.455 2.810 ;
      RECT 6.295 2.810 6.455 3.020 ;
      RECT 6.615 1.390 7.500 1.550 ;
      RECT 7.290 1.325 7.730 1.340 ;
      RECT 7.290 1.340 7.500 1.390 ;
      RECT 7.290 1.550 7.500 1.615 ;
      RECT 7.290 2.165 7.500 2.455 ;
      RECT 7.315 1.180 7.730 1.325 ;
      RECT 7.315 2.455 7.475 3.020 ;
      RECT 7.570 0.970 8.750 1.130 ;
      RECT 7.570 1.130 7.730 1.180 ;
      RECT 7.800 2.165 9.655 2.180 ;
      RECT 7.800 2.180 8.240 2.390 ;
      RECT 7.800 2.390 8.010 2.455 ;
      RECT 7.825 0.340 8.100 0.485 ;
      RECT 7.825 0.485 8.265 0.710 ;
      RECT 7.825 2.700 7.985 3.220 ;
      RECT 8.055 0.710 8.265 0.775 ;
      RECT 8.080 2.020 9.655 2.165 ;
      RECT 8.590 0.550 9.005 0.710 ;
      RECT 8.590 0.710 8.750 0.970 ;
      RECT 8.590 1.130 8.750 1.180 ;
      RECT 8.820 2.585 9.055 2.875 ;
      RECT 8.845 0.340 9.005 0.550 ;
      RECT 8.845 2.875 9.005 3.020 ;
      RECT 9.355 0.140 9.515 0.640 ;
      RECT 9.355 2.700 9.515 3.220 ;
      RECT 9.470 0.905 9.680 0.970 ;
      RECT 9.470 0.970 10.165 1.130 ;
      RECT 9.470 1.130 9.680 1.195 ;
      RECT 9.495 2.180 9.655 2.440 ;
      RECT 10.005 0.920 10.165 0.970 ;
      RECT 10.005 1.130 10.165 1.180 ;
      RECT 10.375 2.700 10.535 3.220 ;
    LAYER Via1 ;
      RECT 0.300 2.215 0.490 2.405 ;
      RECT 0.670 0.535 0.860 0.725 ;
      RECT 1.180 0.955 1.370 1.145 ;
      RECT 1.180 2.215 1.370 2.405 ;
      RECT 1.690 0.955 1.880 1.145 ;
      RECT 1.690 2.635 1.880 2.825 ;
      RECT 2.455 2.215 2.645 2.405 ;
      RECT 2.710 0.535 2.900 0.725 ;
      RECT 2.965 2.215 3.155 2.405 ;
      RECT 3.590 0.955 3.780 1.145 ;
      RECT 5.515 1.375 5.705 1.565 ;
      RECT 6.140 0.535 6.330 0.725 ;
      RECT 6.650 2.215 6.840 2.405 ;
      RECT 7.300 0.535 7.490 0.725 ;
      RECT 7.300 1.375 7.490 1.565 ;
      RECT 7.300 2.215 7.490 2.405 ;
      RECT 7.810 2.215 8.000 2.405 ;
      RECT 8.065 0.535 8.255 0.725 ;
      RECT 8.320 2.635 8.510 2.825 ;
      RECT 8.830 2.635 9.020 2.825 ;
      RECT 9.480 0.955 9.670 1.145 ;
    LAYER Metal2 ;
      RECT 0.250 2.210 1.420 2.410 ;
      RECT 0.620 0.530 1.885 0.730 ;
      RECT 1.130 0.950 1.420 1.150 ;
      RECT 1.175 1.150 1.375 1.370 ;
      RECT 1.175 1.370 1.885 1.570 ;
      RECT 1.640 0.950 1.930 1.150 ;
      RECT 1.640 2.630 4.180 2.830 ;
      RECT 1.685 0.730 1.885 0.950 ;
      RECT 1.685 1.570 1.885 2.630 ;
      RECT 2.405 2.210 2.695 2.410 ;
      RECT 2.450 1.370 2.905 1.570 ;
      RECT 2.450 1.570 2.650 2.210 ;
      RECT 2.660 0.530 6.380 0.730 ;
      RECT 2.705 0.730 2.905 1.370 ;
      RECT 2.915 2.210 3.670 2.410 ;
      RECT 3.470 1.790 3.785 1.990 ;
      RECT 3.470 1.990 3.670 2.210 ;
      RECT 3.540 0.950 3.830 1.150 ;
      RECT 3.585 1.150 3.785 1.370 ;
      RECT 3.585 1.370 5.755 1.570 ;
      RECT 3.585 1.570 3.785 1.790 ;
      RECT 3.980 2.210 4.575 2.410 ;
      RECT 3.980 2.410 4.180 2.630 ;
      RECT 4.375 1.790 5.710 1.990 ;
      RECT 4.375 1.990 4.575 2.210 ;
      RECT 5.510 1.990 5.710 2.210 ;
      RECT 5.510 2.210 6.105 2.410 ;
      RECT 5.905 2.410 6.105 2.630 ;
      RECT 5.905 2.630 8.005 2.830 ;
      RECT 6.135 0.730 6.335 1.790 ;
      RECT 6.135 1.790 6.845 1.990 ;
      RECT 6.600 2.210 6.890 2.410 ;
      RECT 6.645 1.990 6.845 2.210 ;
      RECT 7.250 0.530 7.540 0.730 ;
      RECT 7.250 1.370 7.540 1.570 ;
      RECT 7.250 2.210 7.540 2.410 ;
      RECT 7.295 0.730 7.495 0.950 ;
      RECT 7.295 0.950 8.005 1.150 ;
      RECT 7.295 1.570 7.495 2.210 ;
      RECT 7.760 2.210 8.050 2.410 ;
      RECT 7.805 1.150 8.005 1.370 ;
      RECT 7.805 1.370 8.515 1.570 ;
      RECT 7.805 2.410 8.005 2.630 ;
      RECT 8.015 0.530 8.515 0.730 ;
      RECT 8.270 2.630 8.560 2.830 ;
      RECT 8.315 0.730 8.515 0.950 ;
      RECT 8.315 0.950 9.720 1.150 ;
      RECT 8.315 1.570 8.515 2.630 ;
      RECT 8.780 2.630 9.070 2.830 ;
      RECT 8.825 1.150 9.025 2.630 ;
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
