VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tsd_tapsel
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 19.255 BY 20.780 ;
    SYMMETRY X Y ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 1.335 18.590 17.330 18.920 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met4 ;
                RECT 4.435 4.430 4.765 12.620 ; 
        END 
    END VSS 
    PIN CODE0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0.025 9.610 0.355 18.290 ; 
        END 
    END CODE0 
    PIN CODE1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.915 7.720 2.245 16.400 ; 
        END 
    END CODE1 
    PIN TAP0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 7.065 3.800 7.795 4.130 ; 
        END 
    END TAP0 
    PIN TAP1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 9.625 1.280 10.355 1.610 ; 
        END 
    END TAP1 
    PIN TAP2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 10.205 0.650 10.935 0.980 ; 
        END 
    END TAP2 
    PIN VREF 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 8.520 2.540 12.040 2.870 ; 
        END 
    END VREF 
    OBS 
        LAYER li1 ;
            RECT 0.270 14.705 0.440 20.535 ; 
            RECT 0.270 14.705 19.010 14.875 ; 
            RECT 0.270 20.365 19.010 20.535 ; 
            RECT 1.440 15.875 1.610 19.365 ; 
            RECT 1.440 15.875 17.840 16.045 ; 
            RECT 1.440 19.195 17.840 19.365 ; 
            RECT 1.920 3.195 2.090 11.015 ; 
            RECT 1.920 3.195 17.360 3.365 ; 
            RECT 1.920 10.845 17.360 11.015 ; 
            RECT 2.055 16.420 2.225 18.450 ; 
            RECT 2.610 18.670 2.950 18.840 ; 
            RECT 2.615 18.670 2.945 18.840 ; 
            RECT 2.635 9.080 2.805 10.090 ; 
            RECT 3.190 10.320 3.530 10.490 ; 
            RECT 3.195 10.320 3.525 10.490 ; 
            RECT 3.335 16.420 3.505 18.450 ; 
            RECT 3.890 18.670 4.230 18.840 ; 
            RECT 3.895 18.670 4.225 18.840 ; 
            RECT 3.915 9.080 4.085 10.090 ; 
            RECT 4.470 10.320 4.810 10.490 ; 
            RECT 4.475 10.320 4.805 10.490 ; 
            RECT 4.615 16.420 4.785 18.450 ; 
            RECT 5.195 9.080 5.365 10.090 ; 
            RECT 5.195 16.420 5.365 18.450 ; 
            RECT 5.485 3.900 5.655 4.230 ; 
            RECT 5.750 18.670 6.090 18.840 ; 
            RECT 5.755 18.670 6.085 18.840 ; 
            RECT 5.775 9.080 5.945 10.090 ; 
            RECT 6.040 4.510 6.380 4.680 ; 
            RECT 6.045 4.510 6.375 4.680 ; 
            RECT 6.330 10.320 6.670 10.490 ; 
            RECT 6.335 10.320 6.665 10.490 ; 
            RECT 6.475 16.420 6.645 18.450 ; 
            RECT 6.765 3.900 6.935 4.230 ; 
            RECT 7.030 18.670 7.370 18.840 ; 
            RECT 7.035 18.670 7.365 18.840 ; 
            RECT 7.055 9.080 7.225 10.090 ; 
            RECT 7.345 3.900 7.515 4.230 ; 
            RECT 7.610 10.320 7.950 10.490 ; 
            RECT 7.615 10.320 7.945 10.490 ; 
            RECT 7.755 16.420 7.925 18.450 ; 
            RECT 7.900 4.510 8.240 4.680 ; 
            RECT 7.905 4.510 8.235 4.680 ; 
            RECT 8.335 9.080 8.505 10.090 ; 
            RECT 8.335 16.420 8.505 18.450 ; 
            RECT 8.625 3.900 8.795 4.230 ; 
            RECT 8.890 18.670 9.230 18.840 ; 
            RECT 8.895 18.670 9.225 18.840 ; 
            RECT 8.915 9.080 9.085 10.090 ; 
            RECT 9.180 4.510 9.520 4.680 ; 
            RECT 9.185 4.510 9.515 4.680 ; 
            RECT 9.470 10.320 9.810 10.490 ; 
            RECT 9.475 10.320 9.805 10.490 ; 
            RECT 9.615 16.420 9.785 18.450 ; 
            RECT 9.905 3.900 10.075 4.230 ; 
            RECT 10.195 9.080 10.365 10.090 ; 
            RECT 10.195 16.420 10.365 18.450 ; 
            RECT 10.485 3.900 10.655 4.230 ; 
            RECT 10.750 10.320 11.090 10.490 ; 
            RECT 10.750 18.670 11.090 18.840 ; 
            RECT 10.755 10.320 11.085 10.490 ; 
            RECT 10.755 18.670 11.085 18.840 ; 
            RECT 11.040 4.510 11.380 4.680 ; 
            RECT 11.045 4.510 11.375 4.680 ; 
            RECT 11.475 9.080 11.645 10.090 ; 
            RECT 11.475 16.420 11.645 18.450 ; 
            RECT 11.765 3.900 11.935 4.230 ; 
            RECT 12.055 9.080 12.225 10.090 ; 
            RECT 12.055 16.420 12.225 18.450 ; 
            RECT 12.345 3.900 12.515 4.230 ; 
            RECT 12.610 10.320 12.950 10.490 ; 
            RECT 12.610 18.670 12.950 18.840 ; 
            RECT 12.615 10.320 12.945 10.490 ; 
            RECT 12.615 18.670 12.945 18.840 ; 
            RECT 12.900 4.510 13.240 4.680 ; 
            RECT 12.905 4.510 13.235 4.680 ; 
            RECT 13.335 9.080 13.505 10.090 ; 
            RECT 13.335 16.420 13.505 18.450 ; 
            RECT 13.625 3.900 13.795 4.230 ; 
            RECT 13.890 10.320 14.230 10.490 ; 
            RECT 13.895 10.320 14.225 10.490 ; 
            RECT 13.915 16.420 14.085 18.450 ; 
            RECT 14.470 18.670 14.810 18.840 ; 
            RECT 14.475 18.670 14.805 18.840 ; 
            RECT 14.615 9.080 14.785 10.090 ; 
            RECT 15.195 9.080 15.365 10.090 ; 
            RECT 15.195 16.420 15.365 18.450 ; 
            RECT 15.750 10.320 16.090 10.490 ; 
            RECT 15.755 10.320 16.085 10.490 ; 
            RECT 15.775 16.420 15.945 18.450 ; 
            RECT 16.330 18.670 16.670 18.840 ; 
            RECT 16.335 18.670 16.665 18.840 ; 
            RECT 16.475 9.080 16.645 10.090 ; 
            RECT 17.055 16.420 17.225 18.450 ; 
            RECT 17.190 3.195 17.360 11.015 ; 
            RECT 17.670 15.875 17.840 19.365 ; 
            RECT 18.840 14.705 19.010 20.535 ; 
        LAYER met1 ;
            RECT 0.210 14.645 0.500 20.595 ; 
            RECT 0.210 14.645 19.070 14.935 ; 
            RECT 0.210 20.305 19.070 20.595 ; 
            RECT 0.225 14.645 0.485 14.965 ; 
            RECT 1.380 15.815 1.670 19.425 ; 
            RECT 1.380 15.815 17.900 16.105 ; 
            RECT 1.380 19.135 17.900 19.425 ; 
            RECT 1.395 18.595 1.655 18.915 ; 
            RECT 1.860 3.135 2.150 11.075 ; 
            RECT 1.860 3.135 17.420 3.425 ; 
            RECT 1.860 10.785 17.420 11.075 ; 
            RECT 1.875 10.245 2.135 10.565 ; 
            RECT 2.010 16.390 2.270 18.480 ; 
            RECT 2.010 18.160 2.270 18.480 ; 
            RECT 2.590 9.080 2.850 10.090 ; 
            RECT 2.590 9.770 2.850 10.090 ; 
            RECT 2.650 18.595 2.910 18.915 ; 
            RECT 2.665 18.610 2.895 18.900 ; 
            RECT 3.230 10.245 3.490 10.565 ; 
            RECT 3.245 10.260 3.475 10.550 ; 
            RECT 3.290 16.390 3.550 18.480 ; 
            RECT 3.290 18.160 3.550 18.480 ; 
            RECT 3.870 9.080 4.130 10.090 ; 
            RECT 3.870 9.770 4.130 10.090 ; 
            RECT 3.930 18.595 4.190 18.915 ; 
            RECT 3.945 18.610 4.175 18.900 ; 
            RECT 4.510 10.245 4.770 10.565 ; 
            RECT 4.525 10.260 4.755 10.550 ; 
            RECT 4.570 16.390 4.830 18.480 ; 
            RECT 4.570 17.335 4.830 17.655 ; 
            RECT 5.150 9.080 5.410 9.400 ; 
            RECT 5.150 9.080 5.410 10.090 ; 
            RECT 5.150 16.390 5.410 18.480 ; 
            RECT 5.150 16.705 5.410 17.025 ; 
            RECT 5.440 3.905 5.700 4.225 ; 
            RECT 5.730 9.080 5.990 9.400 ; 
            RECT 5.730 9.080 5.990 10.090 ; 
            RECT 5.790 18.595 6.050 18.915 ; 
            RECT 5.805 18.610 6.035 18.900 ; 
            RECT 6.080 4.435 6.340 4.755 ; 
            RECT 6.095 4.450 6.325 4.740 ; 
            RECT 6.370 10.245 6.630 10.565 ; 
            RECT 6.385 10.260 6.615 10.550 ; 
            RECT 6.430 16.390 6.690 18.480 ; 
            RECT 6.430 18.160 6.690 18.480 ; 
            RECT 6.720 3.905 6.980 4.225 ; 
            RECT 7.010 9.080 7.270 10.090 ; 
            RECT 7.010 9.770 7.270 10.090 ; 
            RECT 7.070 18.595 7.330 18.915 ; 
            RECT 7.085 18.610 7.315 18.900 ; 
            RECT 7.300 3.905 7.560 4.225 ; 
            RECT 7.650 10.245 7.910 10.565 ; 
            RECT 7.665 10.260 7.895 10.550 ; 
            RECT 7.710 16.390 7.970 16.710 ; 
            RECT 7.710 16.390 7.970 18.480 ; 
            RECT 7.940 4.435 8.200 4.755 ; 
            RECT 7.955 4.450 8.185 4.740 ; 
            RECT 8.290 9.080 8.550 9.400 ; 
            RECT 8.290 9.080 8.550 10.090 ; 
            RECT 8.290 16.390 8.550 16.710 ; 
            RECT 8.290 16.390 8.550 18.480 ; 
            RECT 8.580 3.905 8.840 4.225 ; 
            RECT 8.870 9.080 9.130 9.400 ; 
            RECT 8.870 9.080 9.130 10.090 ; 
            RECT 8.930 18.595 9.190 18.915 ; 
            RECT 8.945 18.610 9.175 18.900 ; 
            RECT 9.220 4.435 9.480 4.755 ; 
            RECT 9.235 4.450 9.465 4.740 ; 
            RECT 9.510 10.245 9.770 10.565 ; 
            RECT 9.525 10.260 9.755 10.550 ; 
            RECT 9.570 16.390 9.830 18.480 ; 
            RECT 9.570 18.160 9.830 18.480 ; 
            RECT 9.860 3.905 10.120 4.225 ; 
            RECT 10.150 9.080 10.410 10.090 ; 
            RECT 10.150 9.770 10.410 10.090 ; 
            RECT 10.150 16.390 10.410 16.710 ; 
            RECT 10.150 16.390 10.410 18.480 ; 
            RECT 10.440 3.905 10.700 4.225 ; 
            RECT 10.790 10.245 11.050 10.565 ; 
            RECT 10.790 18.595 11.050 18.915 ; 
            RECT 10.805 10.260 11.035 10.550 ; 
            RECT 10.805 18.610 11.035 18.900 ; 
            RECT 11.080 4.435 11.340 4.755 ; 
            RECT 11.095 4.450 11.325 4.740 ; 
            RECT 11.430 9.080 11.690 9.400 ; 
            RECT 11.430 9.080 11.690 10.090 ; 
            RECT 11.430 16.390 11.690 16.710 ; 
            RECT 11.430 16.390 11.690 18.480 ; 
            RECT 11.720 3.905 11.980 4.225 ; 
            RECT 12.010 9.080 12.270 9.400 ; 
            RECT 12.010 9.080 12.270 10.090 ; 
            RECT 12.010 16.390 12.270 16.710 ; 
            RECT 12.010 16.390 12.270 18.480 ; 
            RECT 12.300 3.905 12.560 4.225 ; 
            RECT 12.650 10.245 12.910 10.565 ; 
            RECT 12.650 18.595 12.910 18.915 ; 
            RECT 12.665 10.260 12.895 10.550 ; 
            RECT 12.665 18.610 12.895 18.900 ; 
            RECT 12.940 4.435 13.200 4.755 ; 
            RECT 12.955 4.450 13.185 4.740 ; 
            RECT 13.290 9.080 13.550 10.090 ; 
            RECT 13.290 9.770 13.550 10.090 ; 
            RECT 13.290 16.390 13.550 18.480 ; 
            RECT 13.290 18.160 13.550 18.480 ; 
            RECT 13.580 3.905 13.840 4.225 ; 
            RECT 13.870 16.390 14.130 16.710 ; 
            RECT 13.870 16.390 14.130 18.480 ; 
            RECT 13.930 10.245 14.190 10.565 ; 
            RECT 13.945 10.260 14.175 10.550 ; 
            RECT 14.510 18.595 14.770 18.915 ; 
            RECT 14.525 18.610 14.755 18.900 ; 
            RECT 14.570 9.080 14.830 9.400 ; 
            RECT 14.570 9.080 14.830 10.090 ; 
            RECT 15.150 9.080 15.410 10.090 ; 
            RECT 15.150 9.770 15.410 10.090 ; 
            RECT 15.150 16.390 15.410 16.710 ; 
            RECT 15.150 16.390 15.410 18.480 ; 
            RECT 15.730 16.390 15.990 18.480 ; 
            RECT 15.730 18.160 15.990 18.480 ; 
            RECT 15.790 10.245 16.050 10.565 ; 
            RECT 15.805 10.260 16.035 10.550 ; 
            RECT 16.370 18.595 16.630 18.915 ; 
            RECT 16.385 18.610 16.615 18.900 ; 
            RECT 16.430 9.080 16.690 10.090 ; 
            RECT 16.430 9.770 16.690 10.090 ; 
            RECT 17.010 16.390 17.270 18.480 ; 
            RECT 17.010 18.160 17.270 18.480 ; 
            RECT 17.130 3.135 17.420 11.075 ; 
            RECT 17.610 15.815 17.900 19.425 ; 
            RECT 18.780 14.645 19.070 20.595 ; 
        LAYER met2 ;
            RECT 0.215 12.270 0.495 12.640 ; 
            RECT 0.215 12.455 0.495 14.805 ; 
            RECT 0.225 14.645 0.485 14.965 ; 
            RECT 1.385 18.570 1.665 18.940 ; 
            RECT 1.385 18.755 1.665 18.755 ; 
            RECT 1.395 18.595 1.655 18.915 ; 
            RECT 1.865 10.220 2.145 10.590 ; 
            RECT 1.865 10.405 2.145 10.405 ; 
            RECT 1.875 10.245 2.135 10.565 ; 
            RECT 2.000 18.320 2.280 18.755 ; 
            RECT 2.000 18.570 2.280 18.940 ; 
            RECT 2.010 18.160 2.270 18.480 ; 
            RECT 2.580 9.930 2.860 10.405 ; 
            RECT 2.580 10.220 2.860 10.590 ; 
            RECT 2.590 9.770 2.850 10.090 ; 
            RECT 2.640 18.570 2.920 18.940 ; 
            RECT 2.640 18.755 2.920 18.755 ; 
            RECT 2.650 18.595 2.910 18.915 ; 
            RECT 3.220 10.220 3.500 10.590 ; 
            RECT 3.220 10.405 3.500 10.405 ; 
            RECT 3.230 10.245 3.490 10.565 ; 
            RECT 3.280 18.320 3.560 18.755 ; 
            RECT 3.280 18.570 3.560 18.940 ; 
            RECT 3.290 18.160 3.550 18.480 ; 
            RECT 3.860 9.930 4.140 10.405 ; 
            RECT 3.860 10.220 4.140 10.590 ; 
            RECT 3.870 9.770 4.130 10.090 ; 
            RECT 3.920 17.940 4.200 18.310 ; 
            RECT 3.920 18.125 4.200 18.755 ; 
            RECT 3.930 18.595 4.190 18.915 ; 
            RECT 4.500 9.590 4.780 9.960 ; 
            RECT 4.500 9.775 4.780 10.405 ; 
            RECT 4.510 10.245 4.770 10.565 ; 
            RECT 4.560 17.310 4.840 17.680 ; 
            RECT 4.560 17.495 4.840 17.495 ; 
            RECT 4.570 17.335 4.830 17.655 ; 
            RECT 5.140 8.960 5.420 9.330 ; 
            RECT 5.140 9.145 5.420 9.240 ; 
            RECT 5.140 16.680 5.420 17.050 ; 
            RECT 5.140 16.865 5.420 16.865 ; 
            RECT 5.150 9.080 5.410 9.400 ; 
            RECT 5.150 16.705 5.410 17.025 ; 
            RECT 5.430 4.065 5.710 4.595 ; 
            RECT 5.430 4.410 5.710 4.780 ; 
            RECT 5.440 3.905 5.700 4.225 ; 
            RECT 5.720 8.330 6.000 8.700 ; 
            RECT 5.720 8.515 6.000 9.240 ; 
            RECT 5.730 9.080 5.990 9.400 ; 
            RECT 5.780 16.050 6.060 16.420 ; 
            RECT 5.780 16.235 6.060 18.755 ; 
            RECT 5.790 18.595 6.050 18.915 ; 
            RECT 6.070 4.410 6.350 4.780 ; 
            RECT 6.070 4.595 6.350 4.595 ; 
            RECT 6.080 4.435 6.340 4.755 ; 
            RECT 6.360 7.700 6.640 8.070 ; 
            RECT 6.360 7.885 6.640 10.405 ; 
            RECT 6.370 10.245 6.630 10.565 ; 
            RECT 6.420 18.320 6.700 18.755 ; 
            RECT 6.420 18.570 6.700 18.940 ; 
            RECT 6.430 18.160 6.690 18.480 ; 
            RECT 6.710 4.065 6.990 4.595 ; 
            RECT 6.710 4.410 6.990 4.780 ; 
            RECT 6.720 3.905 6.980 4.225 ; 
            RECT 7.000 9.930 7.280 10.405 ; 
            RECT 7.000 10.220 7.280 10.590 ; 
            RECT 7.010 9.770 7.270 10.090 ; 
            RECT 7.060 16.680 7.340 17.050 ; 
            RECT 7.060 16.865 7.340 18.755 ; 
            RECT 7.070 18.595 7.330 18.915 ; 
            RECT 7.290 3.780 7.570 4.150 ; 
            RECT 7.290 3.965 7.570 4.065 ; 
            RECT 7.300 3.905 7.560 4.225 ; 
            RECT 7.640 8.330 7.920 8.700 ; 
            RECT 7.640 8.515 7.920 10.405 ; 
            RECT 7.650 10.245 7.910 10.565 ; 
            RECT 7.700 15.420 7.980 15.790 ; 
            RECT 7.700 15.605 7.980 16.550 ; 
            RECT 7.710 16.390 7.970 16.710 ; 
            RECT 7.930 3.150 8.210 3.520 ; 
            RECT 7.930 3.335 8.210 4.595 ; 
            RECT 7.940 4.435 8.200 4.755 ; 
            RECT 8.280 7.070 8.560 7.440 ; 
            RECT 8.280 7.255 8.560 9.240 ; 
            RECT 8.280 14.790 8.560 15.160 ; 
            RECT 8.280 14.975 8.560 16.550 ; 
            RECT 8.290 9.080 8.550 9.400 ; 
            RECT 8.290 16.390 8.550 16.710 ; 
            RECT 8.570 2.520 8.850 2.890 ; 
            RECT 8.570 2.705 8.850 4.065 ; 
            RECT 8.580 3.905 8.840 4.225 ; 
            RECT 8.860 6.440 9.140 6.810 ; 
            RECT 8.860 6.625 9.140 9.240 ; 
            RECT 8.870 9.080 9.130 9.400 ; 
            RECT 8.920 16.050 9.200 16.420 ; 
            RECT 8.920 16.235 9.200 18.755 ; 
            RECT 8.930 18.595 9.190 18.915 ; 
            RECT 9.210 1.890 9.490 2.260 ; 
            RECT 9.210 2.075 9.490 4.595 ; 
            RECT 9.220 4.435 9.480 4.755 ; 
            RECT 9.500 7.700 9.780 8.070 ; 
            RECT 9.500 7.885 9.780 10.405 ; 
            RECT 9.510 10.245 9.770 10.565 ; 
            RECT 9.560 18.320 9.840 18.755 ; 
            RECT 9.560 18.570 9.840 18.940 ; 
            RECT 9.570 18.160 9.830 18.480 ; 
            RECT 9.850 1.260 10.130 1.630 ; 
            RECT 9.850 1.445 10.130 4.065 ; 
            RECT 9.860 3.905 10.120 4.225 ; 
            RECT 10.140 9.930 10.420 10.405 ; 
            RECT 10.140 10.220 10.420 10.590 ; 
            RECT 10.140 14.790 10.420 15.160 ; 
            RECT 10.140 14.975 10.420 16.550 ; 
            RECT 10.150 9.770 10.410 10.090 ; 
            RECT 10.150 16.390 10.410 16.710 ; 
            RECT 10.430 0.630 10.710 1.000 ; 
            RECT 10.430 0.815 10.710 4.065 ; 
            RECT 10.440 3.905 10.700 4.225 ; 
            RECT 10.780 9.590 11.060 9.960 ; 
            RECT 10.780 9.775 11.060 10.405 ; 
            RECT 10.780 17.940 11.060 18.310 ; 
            RECT 10.780 18.125 11.060 18.755 ; 
            RECT 10.790 10.245 11.050 10.565 ; 
            RECT 10.790 18.595 11.050 18.915 ; 
            RECT 11.070 0.000 11.350 0.370 ; 
            RECT 11.070 0.185 11.350 4.595 ; 
            RECT 11.080 4.435 11.340 4.755 ; 
            RECT 11.420 6.440 11.700 6.810 ; 
            RECT 11.420 6.625 11.700 9.240 ; 
            RECT 11.420 14.160 11.700 14.530 ; 
            RECT 11.420 14.345 11.700 16.550 ; 
            RECT 11.430 9.080 11.690 9.400 ; 
            RECT 11.430 16.390 11.690 16.710 ; 
            RECT 11.710 2.520 11.990 2.890 ; 
            RECT 11.710 2.705 11.990 4.065 ; 
            RECT 11.720 3.905 11.980 4.225 ; 
            RECT 12.000 5.810 12.280 6.180 ; 
            RECT 12.000 5.995 12.280 9.240 ; 
            RECT 12.000 13.530 12.280 13.900 ; 
            RECT 12.000 13.715 12.280 16.550 ; 
            RECT 12.010 9.080 12.270 9.400 ; 
            RECT 12.010 16.390 12.270 16.710 ; 
            RECT 12.290 4.065 12.570 4.595 ; 
            RECT 12.290 4.410 12.570 4.780 ; 
            RECT 12.300 3.905 12.560 4.225 ; 
            RECT 12.640 7.700 12.920 8.070 ; 
            RECT 12.640 7.885 12.920 10.405 ; 
            RECT 12.640 16.050 12.920 16.420 ; 
            RECT 12.640 16.235 12.920 18.755 ; 
            RECT 12.650 10.245 12.910 10.565 ; 
            RECT 12.650 18.595 12.910 18.915 ; 
            RECT 12.930 4.410 13.210 4.780 ; 
            RECT 12.930 4.595 13.210 4.595 ; 
            RECT 12.940 4.435 13.200 4.755 ; 
            RECT 13.280 9.930 13.560 10.405 ; 
            RECT 13.280 10.220 13.560 10.590 ; 
            RECT 13.280 18.320 13.560 18.755 ; 
            RECT 13.280 18.570 13.560 18.940 ; 
            RECT 13.290 9.770 13.550 10.090 ; 
            RECT 13.290 18.160 13.550 18.480 ; 
            RECT 13.570 4.065 13.850 4.595 ; 
            RECT 13.570 4.410 13.850 4.780 ; 
            RECT 13.580 3.905 13.840 4.225 ; 
            RECT 13.860 13.530 14.140 13.900 ; 
            RECT 13.860 13.715 14.140 16.550 ; 
            RECT 13.870 16.390 14.130 16.710 ; 
            RECT 13.920 8.960 14.200 9.330 ; 
            RECT 13.920 9.145 14.200 10.405 ; 
            RECT 13.930 10.245 14.190 10.565 ; 
            RECT 14.500 17.310 14.780 17.680 ; 
            RECT 14.500 17.495 14.780 18.755 ; 
            RECT 14.510 18.595 14.770 18.915 ; 
            RECT 14.560 5.810 14.840 6.180 ; 
            RECT 14.560 5.995 14.840 9.240 ; 
            RECT 14.570 9.080 14.830 9.400 ; 
            RECT 15.140 9.930 15.420 10.405 ; 
            RECT 15.140 10.220 15.420 10.590 ; 
            RECT 15.140 12.900 15.420 13.270 ; 
            RECT 15.140 13.085 15.420 16.550 ; 
            RECT 15.150 9.770 15.410 10.090 ; 
            RECT 15.150 16.390 15.410 16.710 ; 
            RECT 15.720 18.320 16.000 18.755 ; 
            RECT 15.720 18.570 16.000 18.940 ; 
            RECT 15.730 18.160 15.990 18.480 ; 
            RECT 15.780 10.220 16.060 10.590 ; 
            RECT 15.780 10.405 16.060 10.405 ; 
            RECT 15.790 10.245 16.050 10.565 ; 
            RECT 16.360 18.570 16.640 18.940 ; 
            RECT 16.360 18.755 16.640 18.755 ; 
            RECT 16.370 18.595 16.630 18.915 ; 
            RECT 16.420 9.930 16.700 10.405 ; 
            RECT 16.420 10.220 16.700 10.590 ; 
            RECT 16.430 9.770 16.690 10.090 ; 
            RECT 17.000 18.320 17.280 18.755 ; 
            RECT 17.000 18.570 17.280 18.940 ; 
            RECT 17.010 18.160 17.270 18.480 ; 
        LAYER met3 ;
            RECT 0.000 9.610 11.110 9.940 ; 
            RECT 0.000 9.615 0.380 9.935 ; 
            RECT 0.000 17.960 11.110 18.290 ; 
            RECT 0.000 17.965 0.380 18.285 ; 
            RECT 0.165 12.290 4.790 12.620 ; 
            RECT 0.190 12.290 0.520 12.620 ; 
            RECT 0.630 8.980 14.250 9.310 ; 
            RECT 0.630 8.985 1.010 9.305 ; 
            RECT 0.630 17.330 14.830 17.660 ; 
            RECT 0.630 17.335 1.010 17.655 ; 
            RECT 1.260 8.350 7.970 8.680 ; 
            RECT 1.260 8.355 1.640 8.675 ; 
            RECT 1.260 16.700 7.390 17.030 ; 
            RECT 1.260 16.705 1.640 17.025 ; 
            RECT 1.360 18.590 1.690 18.920 ; 
            RECT 1.815 10.240 16.750 10.570 ; 
            RECT 1.840 10.240 2.170 10.570 ; 
            RECT 1.890 7.720 12.970 8.050 ; 
            RECT 1.890 7.725 2.270 8.045 ; 
            RECT 1.890 16.070 12.970 16.400 ; 
            RECT 1.890 16.075 2.270 16.395 ; 
            RECT 1.975 18.590 2.305 18.920 ; 
            RECT 2.520 0.020 11.400 0.350 ; 
            RECT 2.520 0.025 2.900 0.345 ; 
            RECT 2.520 7.090 8.610 7.420 ; 
            RECT 2.520 7.095 2.900 7.415 ; 
            RECT 2.520 15.440 8.030 15.770 ; 
            RECT 2.520 15.445 2.900 15.765 ; 
            RECT 2.555 10.240 2.885 10.570 ; 
            RECT 2.615 18.590 2.945 18.920 ; 
            RECT 3.150 3.170 8.260 3.500 ; 
            RECT 3.150 3.175 3.530 3.495 ; 
            RECT 3.150 6.460 11.750 6.790 ; 
            RECT 3.150 6.465 3.530 6.785 ; 
            RECT 3.150 14.180 11.750 14.510 ; 
            RECT 3.150 14.185 3.530 14.505 ; 
            RECT 3.195 10.240 3.525 10.570 ; 
            RECT 3.255 18.590 3.585 18.920 ; 
            RECT 3.780 1.910 9.540 2.240 ; 
            RECT 3.780 1.915 4.160 2.235 ; 
            RECT 3.780 5.830 14.890 6.160 ; 
            RECT 3.780 5.835 4.160 6.155 ; 
            RECT 3.780 12.920 15.470 13.250 ; 
            RECT 3.780 12.925 4.160 13.245 ; 
            RECT 3.835 10.240 4.165 10.570 ; 
            RECT 3.895 17.960 4.225 18.290 ; 
            RECT 4.410 4.430 13.900 4.760 ; 
            RECT 4.410 4.435 4.790 4.755 ; 
            RECT 4.410 10.245 4.790 10.565 ; 
            RECT 4.410 12.295 4.790 12.615 ; 
            RECT 4.475 9.610 4.805 9.940 ; 
            RECT 4.535 17.330 4.865 17.660 ; 
            RECT 5.115 8.980 5.445 9.310 ; 
            RECT 5.115 16.700 5.445 17.030 ; 
            RECT 5.405 4.430 5.735 4.760 ; 
            RECT 5.695 8.350 6.025 8.680 ; 
            RECT 5.755 16.070 6.085 16.400 ; 
            RECT 6.045 4.430 6.375 4.760 ; 
            RECT 6.335 7.720 6.665 8.050 ; 
            RECT 6.395 18.590 6.725 18.920 ; 
            RECT 6.685 4.430 7.015 4.760 ; 
            RECT 6.975 10.240 7.305 10.570 ; 
            RECT 7.035 16.700 7.365 17.030 ; 
            RECT 7.265 3.800 7.595 4.130 ; 
            RECT 7.615 8.350 7.945 8.680 ; 
            RECT 7.675 15.440 8.005 15.770 ; 
            RECT 7.905 3.170 8.235 3.500 ; 
            RECT 8.230 14.810 10.470 15.140 ; 
            RECT 8.255 7.090 8.585 7.420 ; 
            RECT 8.255 14.810 8.585 15.140 ; 
            RECT 8.545 2.540 8.875 2.870 ; 
            RECT 8.835 6.460 9.165 6.790 ; 
            RECT 8.895 16.070 9.225 16.400 ; 
            RECT 9.185 1.910 9.515 2.240 ; 
            RECT 9.475 7.720 9.805 8.050 ; 
            RECT 9.535 18.590 9.865 18.920 ; 
            RECT 9.825 1.280 10.155 1.610 ; 
            RECT 10.115 10.240 10.445 10.570 ; 
            RECT 10.115 14.810 10.445 15.140 ; 
            RECT 10.405 0.650 10.735 0.980 ; 
            RECT 10.755 9.610 11.085 9.940 ; 
            RECT 10.755 17.960 11.085 18.290 ; 
            RECT 11.045 0.020 11.375 0.350 ; 
            RECT 11.395 6.460 11.725 6.790 ; 
            RECT 11.395 14.180 11.725 14.510 ; 
            RECT 11.685 2.540 12.015 2.870 ; 
            RECT 11.950 13.550 14.190 13.880 ; 
            RECT 11.975 5.830 12.305 6.160 ; 
            RECT 11.975 13.550 12.305 13.880 ; 
            RECT 12.265 4.430 12.595 4.760 ; 
            RECT 12.615 7.720 12.945 8.050 ; 
            RECT 12.615 16.070 12.945 16.400 ; 
            RECT 12.905 4.430 13.235 4.760 ; 
            RECT 13.255 10.240 13.585 10.570 ; 
            RECT 13.255 18.590 13.585 18.920 ; 
            RECT 13.545 4.430 13.875 4.760 ; 
            RECT 13.835 13.550 14.165 13.880 ; 
            RECT 13.895 8.980 14.225 9.310 ; 
            RECT 14.475 17.330 14.805 17.660 ; 
            RECT 14.535 5.830 14.865 6.160 ; 
            RECT 15.115 10.240 15.445 10.570 ; 
            RECT 15.115 12.920 15.445 13.250 ; 
            RECT 15.695 18.590 16.025 18.920 ; 
            RECT 15.755 10.240 16.085 10.570 ; 
            RECT 16.335 18.590 16.665 18.920 ; 
            RECT 16.395 10.240 16.725 10.570 ; 
            RECT 16.975 18.590 17.305 18.920 ; 
        LAYER met4 ;
            RECT 0.025 9.610 0.355 9.940 ; 
            RECT 0.025 17.960 0.355 18.290 ; 
            RECT 0.655 8.980 0.985 9.310 ; 
            RECT 0.655 8.980 0.985 17.660 ; 
            RECT 0.655 17.330 0.985 17.660 ; 
            RECT 1.285 8.350 1.615 8.680 ; 
            RECT 1.285 8.350 1.615 17.030 ; 
            RECT 1.285 16.700 1.615 17.030 ; 
            RECT 1.915 7.720 2.245 8.050 ; 
            RECT 1.915 16.070 2.245 16.400 ; 
            RECT 2.545 0.020 2.875 0.350 ; 
            RECT 2.545 0.020 2.875 15.770 ; 
            RECT 2.545 7.090 2.875 7.420 ; 
            RECT 2.545 15.440 2.875 15.770 ; 
            RECT 3.175 3.170 3.505 3.500 ; 
            RECT 3.175 3.170 3.505 14.510 ; 
            RECT 3.175 6.460 3.505 6.790 ; 
            RECT 3.175 14.180 3.505 14.510 ; 
            RECT 3.805 1.910 4.135 2.240 ; 
            RECT 3.805 1.910 4.135 13.250 ; 
            RECT 3.805 5.830 4.135 6.160 ; 
            RECT 3.805 12.920 4.135 13.250 ; 
            RECT 4.435 4.430 4.765 4.760 ; 
            RECT 4.435 10.240 4.765 10.570 ; 
            RECT 4.435 12.290 4.765 12.620 ; 
    END 
END tsd_tapsel 
END LIBRARY 

