VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO tsd_tapsel
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 19.365 BY 20.890 ;
    SYMMETRY X Y ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 1.390 18.645 17.385 18.975 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met4 ;
                RECT 4.435 4.430 4.765 12.675 ; 
        END 
    END VSS 
    PIN CODE0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0.025 9.610 0.355 18.345 ; 
        END 
    END CODE0 
    PIN CODE1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 1.915 7.720 2.245 16.455 ; 
        END 
    END CODE1 
    PIN TAP0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 7.120 3.800 7.850 4.130 ; 
        END 
    END TAP0 
    PIN TAP1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 9.680 1.280 10.410 1.610 ; 
        END 
    END TAP1 
    PIN TAP2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 10.260 0.650 10.990 0.980 ; 
        END 
    END TAP2 
    PIN VREF 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 8.575 2.540 12.095 2.870 ; 
        END 
    END VREF 
    OBS 
        LAYER li1 ;
            RECT 0.325 14.760 0.495 20.590 ; 
            RECT 0.325 14.760 19.065 14.930 ; 
            RECT 0.325 20.420 19.065 20.590 ; 
            RECT 1.495 15.930 1.665 19.420 ; 
            RECT 1.495 15.930 17.895 16.100 ; 
            RECT 1.495 19.250 17.895 19.420 ; 
            RECT 1.975 3.195 2.145 11.015 ; 
            RECT 1.975 3.195 17.415 3.365 ; 
            RECT 1.975 10.845 17.415 11.015 ; 
            RECT 2.110 16.475 2.280 18.505 ; 
            RECT 2.665 18.725 3.005 18.895 ; 
            RECT 2.670 18.725 3.000 18.895 ; 
            RECT 2.690 9.080 2.860 10.090 ; 
            RECT 3.245 10.320 3.585 10.490 ; 
            RECT 3.250 10.320 3.580 10.490 ; 
            RECT 3.390 16.475 3.560 18.505 ; 
            RECT 3.945 18.725 4.285 18.895 ; 
            RECT 3.950 18.725 4.280 18.895 ; 
            RECT 3.970 9.080 4.140 10.090 ; 
            RECT 4.525 10.320 4.865 10.490 ; 
            RECT 4.530 10.320 4.860 10.490 ; 
            RECT 4.670 16.475 4.840 18.505 ; 
            RECT 5.250 9.080 5.420 10.090 ; 
            RECT 5.250 16.475 5.420 18.505 ; 
            RECT 5.540 3.900 5.710 4.230 ; 
            RECT 5.805 18.725 6.145 18.895 ; 
            RECT 5.810 18.725 6.140 18.895 ; 
            RECT 5.830 9.080 6.000 10.090 ; 
            RECT 6.095 4.510 6.435 4.680 ; 
            RECT 6.100 4.510 6.430 4.680 ; 
            RECT 6.385 10.320 6.725 10.490 ; 
            RECT 6.390 10.320 6.720 10.490 ; 
            RECT 6.530 16.475 6.700 18.505 ; 
            RECT 6.820 3.900 6.990 4.230 ; 
            RECT 7.085 18.725 7.425 18.895 ; 
            RECT 7.090 18.725 7.420 18.895 ; 
            RECT 7.110 9.080 7.280 10.090 ; 
            RECT 7.400 3.900 7.570 4.230 ; 
            RECT 7.665 10.320 8.005 10.490 ; 
            RECT 7.670 10.320 8.000 10.490 ; 
            RECT 7.810 16.475 7.980 18.505 ; 
            RECT 7.955 4.510 8.295 4.680 ; 
            RECT 7.960 4.510 8.290 4.680 ; 
            RECT 8.390 9.080 8.560 10.090 ; 
            RECT 8.390 16.475 8.560 18.505 ; 
            RECT 8.680 3.900 8.850 4.230 ; 
            RECT 8.945 18.725 9.285 18.895 ; 
            RECT 8.950 18.725 9.280 18.895 ; 
            RECT 8.970 9.080 9.140 10.090 ; 
            RECT 9.235 4.510 9.575 4.680 ; 
            RECT 9.240 4.510 9.570 4.680 ; 
            RECT 9.525 10.320 9.865 10.490 ; 
            RECT 9.530 10.320 9.860 10.490 ; 
            RECT 9.670 16.475 9.840 18.505 ; 
            RECT 9.960 3.900 10.130 4.230 ; 
            RECT 10.250 9.080 10.420 10.090 ; 
            RECT 10.250 16.475 10.420 18.505 ; 
            RECT 10.540 3.900 10.710 4.230 ; 
            RECT 10.805 10.320 11.145 10.490 ; 
            RECT 10.805 18.725 11.145 18.895 ; 
            RECT 10.810 10.320 11.140 10.490 ; 
            RECT 10.810 18.725 11.140 18.895 ; 
            RECT 11.095 4.510 11.435 4.680 ; 
            RECT 11.100 4.510 11.430 4.680 ; 
            RECT 11.530 9.080 11.700 10.090 ; 
            RECT 11.530 16.475 11.700 18.505 ; 
            RECT 11.820 3.900 11.990 4.230 ; 
            RECT 12.110 9.080 12.280 10.090 ; 
            RECT 12.110 16.475 12.280 18.505 ; 
            RECT 12.400 3.900 12.570 4.230 ; 
            RECT 12.665 10.320 13.005 10.490 ; 
            RECT 12.665 18.725 13.005 18.895 ; 
            RECT 12.670 10.320 13.000 10.490 ; 
            RECT 12.670 18.725 13.000 18.895 ; 
            RECT 12.955 4.510 13.295 4.680 ; 
            RECT 12.960 4.510 13.290 4.680 ; 
            RECT 13.390 9.080 13.560 10.090 ; 
            RECT 13.390 16.475 13.560 18.505 ; 
            RECT 13.680 3.900 13.850 4.230 ; 
            RECT 13.945 10.320 14.285 10.490 ; 
            RECT 13.950 10.320 14.280 10.490 ; 
            RECT 13.970 16.475 14.140 18.505 ; 
            RECT 14.525 18.725 14.865 18.895 ; 
            RECT 14.530 18.725 14.860 18.895 ; 
            RECT 14.670 9.080 14.840 10.090 ; 
            RECT 15.250 9.080 15.420 10.090 ; 
            RECT 15.250 16.475 15.420 18.505 ; 
            RECT 15.805 10.320 16.145 10.490 ; 
            RECT 15.810 10.320 16.140 10.490 ; 
            RECT 15.830 16.475 16.000 18.505 ; 
            RECT 16.385 18.725 16.725 18.895 ; 
            RECT 16.390 18.725 16.720 18.895 ; 
            RECT 16.530 9.080 16.700 10.090 ; 
            RECT 17.110 16.475 17.280 18.505 ; 
            RECT 17.245 3.195 17.415 11.015 ; 
            RECT 17.725 15.930 17.895 19.420 ; 
            RECT 18.895 14.760 19.065 20.590 ; 
        LAYER met1 ;
            RECT 0.265 14.700 0.555 20.650 ; 
            RECT 0.265 14.700 19.125 14.990 ; 
            RECT 0.265 20.360 19.125 20.650 ; 
            RECT 0.280 14.700 0.540 15.020 ; 
            RECT 1.435 15.870 1.725 19.480 ; 
            RECT 1.435 15.870 17.955 16.160 ; 
            RECT 1.435 19.190 17.955 19.480 ; 
            RECT 1.450 18.650 1.710 18.970 ; 
            RECT 1.915 3.135 2.205 11.075 ; 
            RECT 1.915 3.135 17.475 3.425 ; 
            RECT 1.915 10.785 17.475 11.075 ; 
            RECT 1.930 10.245 2.190 10.565 ; 
            RECT 2.065 16.445 2.325 18.535 ; 
            RECT 2.065 18.215 2.325 18.535 ; 
            RECT 2.645 9.080 2.905 10.090 ; 
            RECT 2.645 9.770 2.905 10.090 ; 
            RECT 2.705 18.650 2.965 18.970 ; 
            RECT 2.720 18.665 2.950 18.955 ; 
            RECT 3.285 10.245 3.545 10.565 ; 
            RECT 3.300 10.260 3.530 10.550 ; 
            RECT 3.345 16.445 3.605 18.535 ; 
            RECT 3.345 18.215 3.605 18.535 ; 
            RECT 3.925 9.080 4.185 10.090 ; 
            RECT 3.925 9.770 4.185 10.090 ; 
            RECT 3.985 18.650 4.245 18.970 ; 
            RECT 4.000 18.665 4.230 18.955 ; 
            RECT 4.565 10.245 4.825 10.565 ; 
            RECT 4.580 10.260 4.810 10.550 ; 
            RECT 4.625 16.445 4.885 18.535 ; 
            RECT 4.625 17.390 4.885 17.710 ; 
            RECT 5.205 9.080 5.465 9.400 ; 
            RECT 5.205 9.080 5.465 10.090 ; 
            RECT 5.205 16.445 5.465 18.535 ; 
            RECT 5.205 16.760 5.465 17.080 ; 
            RECT 5.495 3.905 5.755 4.225 ; 
            RECT 5.785 9.080 6.045 9.400 ; 
            RECT 5.785 9.080 6.045 10.090 ; 
            RECT 5.845 18.650 6.105 18.970 ; 
            RECT 5.860 18.665 6.090 18.955 ; 
            RECT 6.135 4.435 6.395 4.755 ; 
            RECT 6.150 4.450 6.380 4.740 ; 
            RECT 6.425 10.245 6.685 10.565 ; 
            RECT 6.440 10.260 6.670 10.550 ; 
            RECT 6.485 16.445 6.745 18.535 ; 
            RECT 6.485 18.215 6.745 18.535 ; 
            RECT 6.775 3.905 7.035 4.225 ; 
            RECT 7.065 9.080 7.325 10.090 ; 
            RECT 7.065 9.770 7.325 10.090 ; 
            RECT 7.125 18.650 7.385 18.970 ; 
            RECT 7.140 18.665 7.370 18.955 ; 
            RECT 7.355 3.905 7.615 4.225 ; 
            RECT 7.705 10.245 7.965 10.565 ; 
            RECT 7.720 10.260 7.950 10.550 ; 
            RECT 7.765 16.445 8.025 16.765 ; 
            RECT 7.765 16.445 8.025 18.535 ; 
            RECT 7.995 4.435 8.255 4.755 ; 
            RECT 8.010 4.450 8.240 4.740 ; 
            RECT 8.345 9.080 8.605 9.400 ; 
            RECT 8.345 9.080 8.605 10.090 ; 
            RECT 8.345 16.445 8.605 16.765 ; 
            RECT 8.345 16.445 8.605 18.535 ; 
            RECT 8.635 3.905 8.895 4.225 ; 
            RECT 8.925 9.080 9.185 9.400 ; 
            RECT 8.925 9.080 9.185 10.090 ; 
            RECT 8.985 18.650 9.245 18.970 ; 
            RECT 9.000 18.665 9.230 18.955 ; 
            RECT 9.275 4.435 9.535 4.755 ; 
            RECT 9.290 4.450 9.520 4.740 ; 
            RECT 9.565 10.245 9.825 10.565 ; 
            RECT 9.580 10.260 9.810 10.550 ; 
            RECT 9.625 16.445 9.885 18.535 ; 
            RECT 9.625 18.215 9.885 18.535 ; 
            RECT 9.915 3.905 10.175 4.225 ; 
            RECT 10.205 9.080 10.465 10.090 ; 
            RECT 10.205 9.770 10.465 10.090 ; 
            RECT 10.205 16.445 10.465 16.765 ; 
            RECT 10.205 16.445 10.465 18.535 ; 
            RECT 10.495 3.905 10.755 4.225 ; 
            RECT 10.845 10.245 11.105 10.565 ; 
            RECT 10.845 18.650 11.105 18.970 ; 
            RECT 10.860 10.260 11.090 10.550 ; 
            RECT 10.860 18.665 11.090 18.955 ; 
            RECT 11.135 4.435 11.395 4.755 ; 
            RECT 11.150 4.450 11.380 4.740 ; 
            RECT 11.485 9.080 11.745 9.400 ; 
            RECT 11.485 9.080 11.745 10.090 ; 
            RECT 11.485 16.445 11.745 16.765 ; 
            RECT 11.485 16.445 11.745 18.535 ; 
            RECT 11.775 3.905 12.035 4.225 ; 
            RECT 12.065 9.080 12.325 9.400 ; 
            RECT 12.065 9.080 12.325 10.090 ; 
            RECT 12.065 16.445 12.325 16.765 ; 
            RECT 12.065 16.445 12.325 18.535 ; 
            RECT 12.355 3.905 12.615 4.225 ; 
            RECT 12.705 10.245 12.965 10.565 ; 
            RECT 12.705 18.650 12.965 18.970 ; 
            RECT 12.720 10.260 12.950 10.550 ; 
            RECT 12.720 18.665 12.950 18.955 ; 
            RECT 12.995 4.435 13.255 4.755 ; 
            RECT 13.010 4.450 13.240 4.740 ; 
            RECT 13.345 9.080 13.605 10.090 ; 
            RECT 13.345 9.770 13.605 10.090 ; 
            RECT 13.345 16.445 13.605 18.535 ; 
            RECT 13.345 18.215 13.605 18.535 ; 
            RECT 13.635 3.905 13.895 4.225 ; 
            RECT 13.925 16.445 14.185 16.765 ; 
            RECT 13.925 16.445 14.185 18.535 ; 
            RECT 13.985 10.245 14.245 10.565 ; 
            RECT 14.000 10.260 14.230 10.550 ; 
            RECT 14.565 18.650 14.825 18.970 ; 
            RECT 14.580 18.665 14.810 18.955 ; 
            RECT 14.625 9.080 14.885 9.400 ; 
            RECT 14.625 9.080 14.885 10.090 ; 
            RECT 15.205 9.080 15.465 10.090 ; 
            RECT 15.205 9.770 15.465 10.090 ; 
            RECT 15.205 16.445 15.465 16.765 ; 
            RECT 15.205 16.445 15.465 18.535 ; 
            RECT 15.785 16.445 16.045 18.535 ; 
            RECT 15.785 18.215 16.045 18.535 ; 
            RECT 15.845 10.245 16.105 10.565 ; 
            RECT 15.860 10.260 16.090 10.550 ; 
            RECT 16.425 18.650 16.685 18.970 ; 
            RECT 16.440 18.665 16.670 18.955 ; 
            RECT 16.485 9.080 16.745 10.090 ; 
            RECT 16.485 9.770 16.745 10.090 ; 
            RECT 17.065 16.445 17.325 18.535 ; 
            RECT 17.065 18.215 17.325 18.535 ; 
            RECT 17.185 3.135 17.475 11.075 ; 
            RECT 17.665 15.870 17.955 19.480 ; 
            RECT 18.835 14.700 19.125 20.650 ; 
        LAYER met2 ;
            RECT 0.270 12.325 0.550 12.695 ; 
            RECT 0.270 12.510 0.550 14.860 ; 
            RECT 0.280 14.700 0.540 15.020 ; 
            RECT 1.440 18.625 1.720 18.995 ; 
            RECT 1.440 18.810 1.720 18.810 ; 
            RECT 1.450 18.650 1.710 18.970 ; 
            RECT 1.920 10.220 2.200 10.590 ; 
            RECT 1.920 10.405 2.200 10.405 ; 
            RECT 1.930 10.245 2.190 10.565 ; 
            RECT 2.055 18.375 2.335 18.810 ; 
            RECT 2.055 18.625 2.335 18.995 ; 
            RECT 2.065 18.215 2.325 18.535 ; 
            RECT 2.635 9.930 2.915 10.405 ; 
            RECT 2.635 10.220 2.915 10.590 ; 
            RECT 2.645 9.770 2.905 10.090 ; 
            RECT 2.695 18.625 2.975 18.995 ; 
            RECT 2.695 18.810 2.975 18.810 ; 
            RECT 2.705 18.650 2.965 18.970 ; 
            RECT 3.275 10.220 3.555 10.590 ; 
            RECT 3.275 10.405 3.555 10.405 ; 
            RECT 3.285 10.245 3.545 10.565 ; 
            RECT 3.335 18.375 3.615 18.810 ; 
            RECT 3.335 18.625 3.615 18.995 ; 
            RECT 3.345 18.215 3.605 18.535 ; 
            RECT 3.915 9.930 4.195 10.405 ; 
            RECT 3.915 10.220 4.195 10.590 ; 
            RECT 3.925 9.770 4.185 10.090 ; 
            RECT 3.975 17.995 4.255 18.365 ; 
            RECT 3.975 18.180 4.255 18.810 ; 
            RECT 3.985 18.650 4.245 18.970 ; 
            RECT 4.555 9.590 4.835 9.960 ; 
            RECT 4.555 9.775 4.835 10.405 ; 
            RECT 4.565 10.245 4.825 10.565 ; 
            RECT 4.615 17.365 4.895 17.735 ; 
            RECT 4.615 17.550 4.895 17.550 ; 
            RECT 4.625 17.390 4.885 17.710 ; 
            RECT 5.195 8.960 5.475 9.330 ; 
            RECT 5.195 9.145 5.475 9.240 ; 
            RECT 5.195 16.735 5.475 17.105 ; 
            RECT 5.195 16.920 5.475 16.920 ; 
            RECT 5.205 9.080 5.465 9.400 ; 
            RECT 5.205 16.760 5.465 17.080 ; 
            RECT 5.485 4.065 5.765 4.595 ; 
            RECT 5.485 4.410 5.765 4.780 ; 
            RECT 5.495 3.905 5.755 4.225 ; 
            RECT 5.775 8.330 6.055 8.700 ; 
            RECT 5.775 8.515 6.055 9.240 ; 
            RECT 5.785 9.080 6.045 9.400 ; 
            RECT 5.835 16.105 6.115 16.475 ; 
            RECT 5.835 16.290 6.115 18.810 ; 
            RECT 5.845 18.650 6.105 18.970 ; 
            RECT 6.125 4.410 6.405 4.780 ; 
            RECT 6.125 4.595 6.405 4.595 ; 
            RECT 6.135 4.435 6.395 4.755 ; 
            RECT 6.415 7.700 6.695 8.070 ; 
            RECT 6.415 7.885 6.695 10.405 ; 
            RECT 6.425 10.245 6.685 10.565 ; 
            RECT 6.475 18.375 6.755 18.810 ; 
            RECT 6.475 18.625 6.755 18.995 ; 
            RECT 6.485 18.215 6.745 18.535 ; 
            RECT 6.765 4.065 7.045 4.595 ; 
            RECT 6.765 4.410 7.045 4.780 ; 
            RECT 6.775 3.905 7.035 4.225 ; 
            RECT 7.055 9.930 7.335 10.405 ; 
            RECT 7.055 10.220 7.335 10.590 ; 
            RECT 7.065 9.770 7.325 10.090 ; 
            RECT 7.115 16.735 7.395 17.105 ; 
            RECT 7.115 16.920 7.395 18.810 ; 
            RECT 7.125 18.650 7.385 18.970 ; 
            RECT 7.345 3.780 7.625 4.150 ; 
            RECT 7.345 3.965 7.625 4.065 ; 
            RECT 7.355 3.905 7.615 4.225 ; 
            RECT 7.695 8.330 7.975 8.700 ; 
            RECT 7.695 8.515 7.975 10.405 ; 
            RECT 7.705 10.245 7.965 10.565 ; 
            RECT 7.755 15.475 8.035 15.845 ; 
            RECT 7.755 15.660 8.035 16.605 ; 
            RECT 7.765 16.445 8.025 16.765 ; 
            RECT 7.985 3.150 8.265 3.520 ; 
            RECT 7.985 3.335 8.265 4.595 ; 
            RECT 7.995 4.435 8.255 4.755 ; 
            RECT 8.335 7.070 8.615 7.440 ; 
            RECT 8.335 7.255 8.615 9.240 ; 
            RECT 8.335 14.845 8.615 15.215 ; 
            RECT 8.335 15.030 8.615 16.605 ; 
            RECT 8.345 9.080 8.605 9.400 ; 
            RECT 8.345 16.445 8.605 16.765 ; 
            RECT 8.625 2.520 8.905 2.890 ; 
            RECT 8.625 2.705 8.905 4.065 ; 
            RECT 8.635 3.905 8.895 4.225 ; 
            RECT 8.915 6.440 9.195 6.810 ; 
            RECT 8.915 6.625 9.195 9.240 ; 
            RECT 8.925 9.080 9.185 9.400 ; 
            RECT 8.975 16.105 9.255 16.475 ; 
            RECT 8.975 16.290 9.255 18.810 ; 
            RECT 8.985 18.650 9.245 18.970 ; 
            RECT 9.265 1.890 9.545 2.260 ; 
            RECT 9.265 2.075 9.545 4.595 ; 
            RECT 9.275 4.435 9.535 4.755 ; 
            RECT 9.555 7.700 9.835 8.070 ; 
            RECT 9.555 7.885 9.835 10.405 ; 
            RECT 9.565 10.245 9.825 10.565 ; 
            RECT 9.615 18.375 9.895 18.810 ; 
            RECT 9.615 18.625 9.895 18.995 ; 
            RECT 9.625 18.215 9.885 18.535 ; 
            RECT 9.905 1.260 10.185 1.630 ; 
            RECT 9.905 1.445 10.185 4.065 ; 
            RECT 9.915 3.905 10.175 4.225 ; 
            RECT 10.195 9.930 10.475 10.405 ; 
            RECT 10.195 10.220 10.475 10.590 ; 
            RECT 10.195 14.845 10.475 15.215 ; 
            RECT 10.195 15.030 10.475 16.605 ; 
            RECT 10.205 9.770 10.465 10.090 ; 
            RECT 10.205 16.445 10.465 16.765 ; 
            RECT 10.485 0.630 10.765 1.000 ; 
            RECT 10.485 0.815 10.765 4.065 ; 
            RECT 10.495 3.905 10.755 4.225 ; 
            RECT 10.835 9.590 11.115 9.960 ; 
            RECT 10.835 9.775 11.115 10.405 ; 
            RECT 10.835 17.995 11.115 18.365 ; 
            RECT 10.835 18.180 11.115 18.810 ; 
            RECT 10.845 10.245 11.105 10.565 ; 
            RECT 10.845 18.650 11.105 18.970 ; 
            RECT 11.125 0.000 11.405 0.370 ; 
            RECT 11.125 0.185 11.405 4.595 ; 
            RECT 11.135 4.435 11.395 4.755 ; 
            RECT 11.475 6.440 11.755 6.810 ; 
            RECT 11.475 6.625 11.755 9.240 ; 
            RECT 11.475 14.215 11.755 14.585 ; 
            RECT 11.475 14.400 11.755 16.605 ; 
            RECT 11.485 9.080 11.745 9.400 ; 
            RECT 11.485 16.445 11.745 16.765 ; 
            RECT 11.765 2.520 12.045 2.890 ; 
            RECT 11.765 2.705 12.045 4.065 ; 
            RECT 11.775 3.905 12.035 4.225 ; 
            RECT 12.055 5.810 12.335 6.180 ; 
            RECT 12.055 5.995 12.335 9.240 ; 
            RECT 12.055 13.585 12.335 13.955 ; 
            RECT 12.055 13.770 12.335 16.605 ; 
            RECT 12.065 9.080 12.325 9.400 ; 
            RECT 12.065 16.445 12.325 16.765 ; 
            RECT 12.345 4.065 12.625 4.595 ; 
            RECT 12.345 4.410 12.625 4.780 ; 
            RECT 12.355 3.905 12.615 4.225 ; 
            RECT 12.695 7.700 12.975 8.070 ; 
            RECT 12.695 7.885 12.975 10.405 ; 
            RECT 12.695 16.105 12.975 16.475 ; 
            RECT 12.695 16.290 12.975 18.810 ; 
            RECT 12.705 10.245 12.965 10.565 ; 
            RECT 12.705 18.650 12.965 18.970 ; 
            RECT 12.985 4.410 13.265 4.780 ; 
            RECT 12.985 4.595 13.265 4.595 ; 
            RECT 12.995 4.435 13.255 4.755 ; 
            RECT 13.335 9.930 13.615 10.405 ; 
            RECT 13.335 10.220 13.615 10.590 ; 
            RECT 13.335 18.375 13.615 18.810 ; 
            RECT 13.335 18.625 13.615 18.995 ; 
            RECT 13.345 9.770 13.605 10.090 ; 
            RECT 13.345 18.215 13.605 18.535 ; 
            RECT 13.625 4.065 13.905 4.595 ; 
            RECT 13.625 4.410 13.905 4.780 ; 
            RECT 13.635 3.905 13.895 4.225 ; 
            RECT 13.915 13.585 14.195 13.955 ; 
            RECT 13.915 13.770 14.195 16.605 ; 
            RECT 13.925 16.445 14.185 16.765 ; 
            RECT 13.975 8.960 14.255 9.330 ; 
            RECT 13.975 9.145 14.255 10.405 ; 
            RECT 13.985 10.245 14.245 10.565 ; 
            RECT 14.555 17.365 14.835 17.735 ; 
            RECT 14.555 17.550 14.835 18.810 ; 
            RECT 14.565 18.650 14.825 18.970 ; 
            RECT 14.615 5.810 14.895 6.180 ; 
            RECT 14.615 5.995 14.895 9.240 ; 
            RECT 14.625 9.080 14.885 9.400 ; 
            RECT 15.195 9.930 15.475 10.405 ; 
            RECT 15.195 10.220 15.475 10.590 ; 
            RECT 15.195 12.955 15.475 13.325 ; 
            RECT 15.195 13.140 15.475 16.605 ; 
            RECT 15.205 9.770 15.465 10.090 ; 
            RECT 15.205 16.445 15.465 16.765 ; 
            RECT 15.775 18.375 16.055 18.810 ; 
            RECT 15.775 18.625 16.055 18.995 ; 
            RECT 15.785 18.215 16.045 18.535 ; 
            RECT 15.835 10.220 16.115 10.590 ; 
            RECT 15.835 10.405 16.115 10.405 ; 
            RECT 15.845 10.245 16.105 10.565 ; 
            RECT 16.415 18.625 16.695 18.995 ; 
            RECT 16.415 18.810 16.695 18.810 ; 
            RECT 16.425 18.650 16.685 18.970 ; 
            RECT 16.475 9.930 16.755 10.405 ; 
            RECT 16.475 10.220 16.755 10.590 ; 
            RECT 16.485 9.770 16.745 10.090 ; 
            RECT 17.055 18.375 17.335 18.810 ; 
            RECT 17.055 18.625 17.335 18.995 ; 
            RECT 17.065 18.215 17.325 18.535 ; 
        LAYER met3 ;
            RECT 0.000 9.610 11.165 9.940 ; 
            RECT 0.000 9.615 0.380 9.935 ; 
            RECT 0.000 18.015 11.165 18.345 ; 
            RECT 0.000 18.020 0.380 18.340 ; 
            RECT 0.220 12.345 4.790 12.675 ; 
            RECT 0.245 12.345 0.575 12.675 ; 
            RECT 0.630 8.980 14.305 9.310 ; 
            RECT 0.630 8.985 1.010 9.305 ; 
            RECT 0.630 17.385 14.885 17.715 ; 
            RECT 0.630 17.390 1.010 17.710 ; 
            RECT 1.260 8.350 8.025 8.680 ; 
            RECT 1.260 8.355 1.640 8.675 ; 
            RECT 1.260 16.755 7.445 17.085 ; 
            RECT 1.260 16.760 1.640 17.080 ; 
            RECT 1.415 18.645 1.745 18.975 ; 
            RECT 1.870 10.240 16.805 10.570 ; 
            RECT 1.890 7.720 13.025 8.050 ; 
            RECT 1.890 7.725 2.270 8.045 ; 
            RECT 1.890 16.125 13.025 16.455 ; 
            RECT 1.890 16.130 2.270 16.450 ; 
            RECT 1.895 10.240 2.225 10.570 ; 
            RECT 2.030 18.645 2.360 18.975 ; 
            RECT 2.520 0.020 11.455 0.350 ; 
            RECT 2.520 0.025 2.900 0.345 ; 
            RECT 2.520 7.090 8.665 7.420 ; 
            RECT 2.520 7.095 2.900 7.415 ; 
            RECT 2.520 15.495 8.085 15.825 ; 
            RECT 2.520 15.500 2.900 15.820 ; 
            RECT 2.610 10.240 2.940 10.570 ; 
            RECT 2.670 18.645 3.000 18.975 ; 
            RECT 3.150 3.170 8.315 3.500 ; 
            RECT 3.150 3.175 3.530 3.495 ; 
            RECT 3.150 6.460 11.805 6.790 ; 
            RECT 3.150 6.465 3.530 6.785 ; 
            RECT 3.150 14.235 11.805 14.565 ; 
            RECT 3.150 14.240 3.530 14.560 ; 
            RECT 3.250 10.240 3.580 10.570 ; 
            RECT 3.310 18.645 3.640 18.975 ; 
            RECT 3.780 1.910 9.595 2.240 ; 
            RECT 3.780 1.915 4.160 2.235 ; 
            RECT 3.780 5.830 14.945 6.160 ; 
            RECT 3.780 5.835 4.160 6.155 ; 
            RECT 3.780 12.975 15.525 13.305 ; 
            RECT 3.780 12.980 4.160 13.300 ; 
            RECT 3.890 10.240 4.220 10.570 ; 
            RECT 3.950 18.015 4.280 18.345 ; 
            RECT 4.410 4.430 13.955 4.760 ; 
            RECT 4.410 4.435 4.790 4.755 ; 
            RECT 4.410 10.245 4.790 10.565 ; 
            RECT 4.410 12.350 4.790 12.670 ; 
            RECT 4.530 9.610 4.860 9.940 ; 
            RECT 4.590 17.385 4.920 17.715 ; 
            RECT 5.170 8.980 5.500 9.310 ; 
            RECT 5.170 16.755 5.500 17.085 ; 
            RECT 5.460 4.430 5.790 4.760 ; 
            RECT 5.750 8.350 6.080 8.680 ; 
            RECT 5.810 16.125 6.140 16.455 ; 
            RECT 6.100 4.430 6.430 4.760 ; 
            RECT 6.390 7.720 6.720 8.050 ; 
            RECT 6.450 18.645 6.780 18.975 ; 
            RECT 6.740 4.430 7.070 4.760 ; 
            RECT 7.030 10.240 7.360 10.570 ; 
            RECT 7.090 16.755 7.420 17.085 ; 
            RECT 7.320 3.800 7.650 4.130 ; 
            RECT 7.670 8.350 8.000 8.680 ; 
            RECT 7.730 15.495 8.060 15.825 ; 
            RECT 7.960 3.170 8.290 3.500 ; 
            RECT 8.285 14.865 10.525 15.195 ; 
            RECT 8.310 7.090 8.640 7.420 ; 
            RECT 8.310 14.865 8.640 15.195 ; 
            RECT 8.600 2.540 8.930 2.870 ; 
            RECT 8.890 6.460 9.220 6.790 ; 
            RECT 8.950 16.125 9.280 16.455 ; 
            RECT 9.240 1.910 9.570 2.240 ; 
            RECT 9.530 7.720 9.860 8.050 ; 
            RECT 9.590 18.645 9.920 18.975 ; 
            RECT 9.880 1.280 10.210 1.610 ; 
            RECT 10.170 10.240 10.500 10.570 ; 
            RECT 10.170 14.865 10.500 15.195 ; 
            RECT 10.460 0.650 10.790 0.980 ; 
            RECT 10.810 9.610 11.140 9.940 ; 
            RECT 10.810 18.015 11.140 18.345 ; 
            RECT 11.100 0.020 11.430 0.350 ; 
            RECT 11.450 6.460 11.780 6.790 ; 
            RECT 11.450 14.235 11.780 14.565 ; 
            RECT 11.740 2.540 12.070 2.870 ; 
            RECT 12.005 13.605 14.245 13.935 ; 
            RECT 12.030 5.830 12.360 6.160 ; 
            RECT 12.030 13.605 12.360 13.935 ; 
            RECT 12.320 4.430 12.650 4.760 ; 
            RECT 12.670 7.720 13.000 8.050 ; 
            RECT 12.670 16.125 13.000 16.455 ; 
            RECT 12.960 4.430 13.290 4.760 ; 
            RECT 13.310 10.240 13.640 10.570 ; 
            RECT 13.310 18.645 13.640 18.975 ; 
            RECT 13.600 4.430 13.930 4.760 ; 
            RECT 13.890 13.605 14.220 13.935 ; 
            RECT 13.950 8.980 14.280 9.310 ; 
            RECT 14.530 17.385 14.860 17.715 ; 
            RECT 14.590 5.830 14.920 6.160 ; 
            RECT 15.170 10.240 15.500 10.570 ; 
            RECT 15.170 12.975 15.500 13.305 ; 
            RECT 15.750 18.645 16.080 18.975 ; 
            RECT 15.810 10.240 16.140 10.570 ; 
            RECT 16.390 18.645 16.720 18.975 ; 
            RECT 16.450 10.240 16.780 10.570 ; 
            RECT 17.030 18.645 17.360 18.975 ; 
        LAYER met4 ;
            RECT 0.025 9.610 0.355 9.940 ; 
            RECT 0.025 18.015 0.355 18.345 ; 
            RECT 0.655 8.980 0.985 9.310 ; 
            RECT 0.655 8.980 0.985 17.715 ; 
            RECT 0.655 17.385 0.985 17.715 ; 
            RECT 1.285 8.350 1.615 8.680 ; 
            RECT 1.285 8.350 1.615 17.085 ; 
            RECT 1.285 16.755 1.615 17.085 ; 
            RECT 1.915 7.720 2.245 8.050 ; 
            RECT 1.915 16.125 2.245 16.455 ; 
            RECT 2.545 0.020 2.875 0.350 ; 
            RECT 2.545 0.020 2.875 15.825 ; 
            RECT 2.545 7.090 2.875 7.420 ; 
            RECT 2.545 15.495 2.875 15.825 ; 
            RECT 3.175 3.170 3.505 3.500 ; 
            RECT 3.175 3.170 3.505 14.565 ; 
            RECT 3.175 6.460 3.505 6.790 ; 
            RECT 3.175 14.235 3.505 14.565 ; 
            RECT 3.805 1.910 4.135 2.240 ; 
            RECT 3.805 1.910 4.135 13.305 ; 
            RECT 3.805 5.830 4.135 6.160 ; 
            RECT 3.805 12.975 4.135 13.305 ; 
            RECT 4.435 4.430 4.765 4.760 ; 
            RECT 4.435 10.240 4.765 10.570 ; 
            RECT 4.435 12.345 4.765 12.675 ; 
    END 
END tsd_tapsel 
END LIBRARY 

