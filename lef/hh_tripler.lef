VERSION 5.8 ; 
MACRO hh_tripler
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 143.000 BY 46.400 ;
    PIN VCC 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 120.210 45.210 120.590 46.400 ; 
        END 
    END VCC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 10.410 0.000 10.790 1.190 ; 
        END 
    END VSS 
    PIN RFIN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 24.050 0.000 32.050 1.000 ; 
        END 
    END RFIN 
    PIN RFOUT 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 24.350 45.400 31.750 46.400 ; 
        END 
    END RFOUT 
    OBS 
        LAYER Metal1 ;
            RECT 4.350 25.850 5.190 29.510 ; 
            RECT 4.350 25.900 5.190 29.460 ; 
            RECT 9.675 26.080 11.625 27.960 ; 
            RECT 9.675 27.720 11.625 27.960 ; 
            RECT 9.725 29.990 11.575 30.230 ; 
            RECT 9.725 29.990 11.575 31.680 ; 
            RECT 10.300 28.195 11.000 29.750 ; 
            RECT 18.375 26.080 20.325 27.960 ; 
            RECT 18.375 27.720 20.325 27.960 ; 
            RECT 18.425 29.990 20.275 30.230 ; 
            RECT 18.425 29.990 20.275 31.680 ; 
            RECT 19.000 28.195 19.700 29.750 ; 
            RECT 24.300 36.170 31.800 37.070 ; 
            RECT 24.300 36.830 31.800 37.070 ; 
            RECT 24.350 39.110 31.750 39.550 ; 
            RECT 24.350 39.110 31.750 40.950 ; 
            RECT 24.925 37.305 25.625 38.860 ; 
            RECT 26.775 37.305 27.475 38.860 ; 
            RECT 27.075 27.720 29.025 27.960 ; 
            RECT 27.125 29.990 28.975 30.230 ; 
            RECT 27.700 28.195 28.400 29.750 ; 
            RECT 28.625 37.305 29.325 38.860 ; 
            RECT 30.475 37.305 31.175 38.860 ; 
            RECT 35.775 26.080 37.725 27.960 ; 
            RECT 35.775 27.720 37.725 27.960 ; 
            RECT 35.825 29.990 37.675 30.230 ; 
            RECT 35.825 29.990 37.675 31.680 ; 
            RECT 36.400 28.195 37.100 29.750 ; 
            RECT 44.475 26.080 46.425 27.960 ; 
            RECT 44.475 27.720 46.425 27.960 ; 
            RECT 44.525 29.990 46.375 30.230 ; 
            RECT 44.525 29.990 46.375 31.680 ; 
            RECT 45.100 28.195 45.800 29.750 ; 
            RECT 53.175 27.720 55.125 27.960 ; 
            RECT 53.225 29.990 55.075 30.230 ; 
            RECT 53.800 28.195 54.500 29.750 ; 
            RECT 59.610 25.850 60.450 29.510 ; 
            RECT 59.610 25.900 60.450 29.460 ; 
            RECT 62.780 4.465 63.240 4.765 ; 
            RECT 67.540 4.425 68.000 4.725 ; 
            RECT 70.440 4.465 70.900 4.765 ; 
            RECT 91.520 4.425 91.980 4.725 ; 
            RECT 94.420 4.425 96.380 4.725 ; 
            RECT 94.420 11.135 96.380 11.435 ; 
            RECT 98.820 4.425 99.780 4.725 ; 
            RECT 101.180 19.150 102.140 19.450 ; 
            RECT 104.580 4.425 105.540 4.725 ; 
            RECT 105.760 4.425 106.720 4.725 ; 
            RECT 109.050 4.445 109.890 8.105 ; 
            RECT 109.050 4.495 109.890 8.055 ; 
            RECT 114.375 6.315 116.325 6.555 ; 
            RECT 114.425 8.585 116.275 8.825 ; 
            RECT 115.000 6.790 115.700 8.345 ; 
            RECT 123.075 6.315 125.025 6.555 ; 
            RECT 123.125 8.585 124.975 8.825 ; 
            RECT 123.700 6.790 124.400 8.345 ; 
            RECT 131.775 6.315 133.725 6.555 ; 
            RECT 131.825 8.585 133.675 8.825 ; 
            RECT 132.400 6.790 133.100 8.345 ; 
            RECT 138.210 4.445 139.050 8.105 ; 
            RECT 138.210 4.495 139.050 8.055 ; 
        LAYER Metal2 ;
            RECT 4.670 26.025 4.870 29.185 ; 
            RECT 9.675 26.080 11.625 27.985 ; 
            RECT 9.725 28.195 11.575 29.750 ; 
            RECT 9.725 29.960 11.575 31.680 ; 
            RECT 18.375 26.080 20.325 27.985 ; 
            RECT 18.425 28.195 20.275 29.750 ; 
            RECT 18.425 29.960 20.275 31.680 ; 
            RECT 24.300 36.170 31.800 37.095 ; 
            RECT 24.350 37.305 31.750 38.860 ; 
            RECT 24.350 39.070 31.750 42.350 ; 
            RECT 24.350 39.070 31.750 46.400 ; 
            RECT 27.125 28.195 28.975 29.750 ; 
            RECT 27.445 27.740 28.965 27.940 ; 
            RECT 27.445 30.010 28.965 30.210 ; 
            RECT 31.590 35.695 33.200 37.095 ; 
            RECT 32.100 36.300 47.300 36.500 ; 
            RECT 35.010 24.210 35.390 24.590 ; 
            RECT 35.100 24.300 91.700 24.500 ; 
            RECT 35.775 26.080 37.725 27.985 ; 
            RECT 35.825 28.195 37.675 29.750 ; 
            RECT 35.825 29.960 37.675 31.680 ; 
            RECT 44.475 26.080 46.425 27.985 ; 
            RECT 44.525 28.195 46.375 29.750 ; 
            RECT 44.525 29.960 46.375 31.680 ; 
            RECT 46.215 26.080 47.825 27.480 ; 
            RECT 47.010 36.210 47.390 36.590 ; 
            RECT 47.100 25.500 47.300 26.900 ; 
            RECT 47.100 25.500 67.700 25.700 ; 
            RECT 53.225 28.195 55.075 29.750 ; 
            RECT 53.435 27.740 54.955 27.940 ; 
            RECT 53.435 30.010 54.955 30.210 ; 
            RECT 59.930 26.025 60.130 29.185 ; 
            RECT 62.640 4.515 63.380 4.715 ; 
            RECT 67.400 4.475 68.140 4.675 ; 
            RECT 67.410 25.410 67.790 25.790 ; 
            RECT 70.230 4.515 70.970 4.715 ; 
            RECT 91.380 4.475 92.120 4.675 ; 
            RECT 91.410 24.210 91.790 24.590 ; 
            RECT 94.645 4.475 96.165 4.675 ; 
            RECT 94.645 11.185 96.165 11.385 ; 
            RECT 98.825 4.475 99.565 4.675 ; 
            RECT 101.225 19.200 101.965 19.400 ; 
            RECT 104.635 4.475 105.375 4.675 ; 
            RECT 105.835 4.475 106.575 4.675 ; 
            RECT 109.370 4.615 109.570 7.775 ; 
            RECT 114.425 6.790 116.275 8.345 ; 
            RECT 114.635 6.335 116.155 6.535 ; 
            RECT 114.635 8.605 116.155 8.805 ; 
            RECT 123.125 6.790 124.975 8.345 ; 
            RECT 123.445 6.335 124.965 6.535 ; 
            RECT 123.445 8.605 124.965 8.805 ; 
            RECT 131.825 6.790 133.675 8.345 ; 
            RECT 132.035 6.335 133.555 6.535 ; 
            RECT 132.035 8.605 133.555 8.805 ; 
            RECT 138.530 4.615 138.730 7.775 ; 
        LAYER Metal3 ;
            RECT 3.810 29.010 4.190 29.390 ; 
            RECT 3.900 27.300 4.100 29.300 ; 
            RECT 3.900 27.300 4.700 27.500 ; 
            RECT 4.410 25.980 4.960 29.230 ; 
            RECT 8.610 0.810 10.790 1.790 ; 
            RECT 8.610 29.010 8.990 29.390 ; 
            RECT 8.700 0.900 8.900 29.300 ; 
            RECT 8.700 0.900 10.700 1.100 ; 
            RECT 9.675 26.080 11.625 27.985 ; 
            RECT 9.725 29.960 11.575 31.680 ; 
            RECT 9.725 29.960 20.275 31.680 ; 
            RECT 9.810 28.410 10.190 28.790 ; 
            RECT 9.810 29.010 10.190 29.390 ; 
            RECT 9.900 28.500 10.100 29.300 ; 
            RECT 9.900 28.500 10.700 28.700 ; 
            RECT 9.900 29.100 10.700 29.300 ; 
            RECT 10.410 28.410 10.790 28.790 ; 
            RECT 10.410 29.010 10.790 29.390 ; 
            RECT 10.500 28.500 10.700 29.300 ; 
            RECT 10.500 28.500 11.300 28.700 ; 
            RECT 10.500 29.100 11.300 29.300 ; 
            RECT 11.010 28.410 11.390 28.790 ; 
            RECT 11.010 29.010 11.390 29.390 ; 
            RECT 11.100 28.500 11.300 29.300 ; 
            RECT 18.375 26.080 20.325 27.985 ; 
            RECT 18.425 29.960 20.275 31.680 ; 
            RECT 18.810 28.410 19.190 28.790 ; 
            RECT 18.810 29.010 19.190 29.390 ; 
            RECT 18.900 28.500 19.100 29.300 ; 
            RECT 18.900 28.500 19.700 28.700 ; 
            RECT 18.900 29.100 19.700 29.300 ; 
            RECT 19.410 28.410 19.790 28.790 ; 
            RECT 19.410 29.010 19.790 29.390 ; 
            RECT 19.500 28.500 19.700 29.300 ; 
            RECT 24.350 37.305 31.750 38.860 ; 
            RECT 27.210 28.410 27.590 28.790 ; 
            RECT 27.210 29.010 27.590 29.390 ; 
            RECT 27.300 28.500 27.500 29.300 ; 
            RECT 27.300 28.500 28.100 28.700 ; 
            RECT 27.300 29.100 28.100 29.300 ; 
            RECT 27.400 27.650 29.010 28.190 ; 
            RECT 27.400 29.920 29.010 30.590 ; 
            RECT 27.810 27.810 28.190 28.190 ; 
            RECT 27.810 28.410 28.190 28.790 ; 
            RECT 27.810 29.010 28.190 29.390 ; 
            RECT 27.900 28.500 28.100 29.300 ; 
            RECT 27.900 28.500 28.700 28.700 ; 
            RECT 27.900 29.100 28.700 29.300 ; 
            RECT 27.900 30.300 28.100 31.100 ; 
            RECT 27.900 30.900 29.900 31.100 ; 
            RECT 28.410 28.410 28.790 28.790 ; 
            RECT 28.410 29.010 28.790 29.390 ; 
            RECT 28.500 28.500 28.700 29.300 ; 
            RECT 29.610 28.410 29.990 28.790 ; 
            RECT 29.700 28.500 29.900 31.100 ; 
            RECT 35.010 24.210 35.390 24.590 ; 
            RECT 35.010 27.810 35.390 28.190 ; 
            RECT 35.100 24.300 35.300 28.100 ; 
            RECT 35.775 26.080 37.725 27.985 ; 
            RECT 35.825 29.960 37.675 31.680 ; 
            RECT 35.825 29.960 46.375 31.680 ; 
            RECT 36.210 28.410 36.590 28.790 ; 
            RECT 36.210 29.010 36.590 29.390 ; 
            RECT 36.300 28.500 36.500 29.300 ; 
            RECT 36.300 28.500 37.100 28.700 ; 
            RECT 36.300 29.100 37.100 29.300 ; 
            RECT 36.810 28.410 37.190 28.790 ; 
            RECT 36.810 29.010 37.190 29.390 ; 
            RECT 36.900 28.500 37.100 29.300 ; 
            RECT 44.475 26.080 46.425 27.985 ; 
            RECT 44.525 29.960 46.375 31.680 ; 
            RECT 44.610 28.410 44.990 28.790 ; 
            RECT 44.610 29.010 44.990 29.390 ; 
            RECT 44.700 28.500 44.900 29.300 ; 
            RECT 44.700 28.500 45.500 28.700 ; 
            RECT 44.700 29.100 45.500 29.300 ; 
            RECT 45.210 28.410 45.590 28.790 ; 
            RECT 45.210 29.010 45.590 29.390 ; 
            RECT 45.300 28.500 45.500 29.300 ; 
            RECT 45.300 28.500 46.100 28.700 ; 
            RECT 45.300 29.100 46.100 29.300 ; 
            RECT 45.810 28.410 46.190 28.790 ; 
            RECT 45.810 29.010 46.190 29.390 ; 
            RECT 45.900 28.500 46.100 29.300 ; 
            RECT 47.010 27.810 47.390 28.190 ; 
            RECT 47.010 36.210 47.390 36.590 ; 
            RECT 47.100 27.900 47.300 36.500 ; 
            RECT 53.390 27.650 55.000 28.190 ; 
            RECT 53.390 29.920 55.000 30.590 ; 
            RECT 53.610 28.410 53.990 28.790 ; 
            RECT 53.610 29.010 53.990 29.390 ; 
            RECT 53.700 28.500 53.900 29.300 ; 
            RECT 53.700 28.500 54.500 28.700 ; 
            RECT 53.700 29.100 54.500 29.300 ; 
            RECT 54.210 27.810 54.590 28.190 ; 
            RECT 54.210 28.410 54.590 28.790 ; 
            RECT 54.210 29.010 54.590 29.390 ; 
            RECT 54.300 28.500 54.500 29.300 ; 
            RECT 54.300 30.300 54.500 31.100 ; 
            RECT 54.300 30.900 55.700 31.100 ; 
            RECT 55.410 11.010 55.790 11.390 ; 
            RECT 55.500 11.100 55.700 31.100 ; 
            RECT 59.010 23.010 59.390 23.390 ; 
            RECT 59.010 29.010 59.390 29.390 ; 
            RECT 59.100 23.100 59.300 27.500 ; 
            RECT 59.100 27.300 59.300 29.300 ; 
            RECT 59.100 27.300 59.900 27.500 ; 
            RECT 59.610 25.980 60.220 29.230 ; 
            RECT 62.610 4.410 62.990 4.790 ; 
            RECT 62.610 4.410 63.200 4.805 ; 
            RECT 67.410 4.385 67.960 4.790 ; 
            RECT 67.410 25.410 67.790 25.790 ; 
            RECT 67.500 4.500 67.700 25.700 ; 
            RECT 70.410 4.410 70.790 4.790 ; 
            RECT 70.410 4.410 70.790 4.805 ; 
            RECT 70.500 4.500 71.300 4.700 ; 
            RECT 71.010 5.610 71.390 5.990 ; 
            RECT 71.100 4.500 71.300 5.900 ; 
            RECT 91.410 4.385 91.940 4.790 ; 
            RECT 91.410 24.210 91.790 24.590 ; 
            RECT 91.500 4.500 91.700 24.500 ; 
            RECT 94.600 4.385 96.210 4.790 ; 
            RECT 94.600 11.010 96.210 11.475 ; 
            RECT 95.010 4.410 95.390 4.790 ; 
            RECT 95.010 6.210 95.390 6.590 ; 
            RECT 95.010 11.010 95.390 11.390 ; 
            RECT 95.100 6.300 95.300 11.300 ; 
            RECT 97.410 19.410 97.790 19.790 ; 
            RECT 97.410 23.010 97.790 23.390 ; 
            RECT 97.410 27.810 97.790 28.190 ; 
            RECT 97.500 19.500 97.700 23.300 ; 
            RECT 97.500 23.100 97.700 28.100 ; 
            RECT 98.800 4.385 99.590 4.790 ; 
            RECT 99.210 4.410 99.590 4.790 ; 
            RECT 99.210 8.610 99.590 8.990 ; 
            RECT 99.300 4.500 99.500 8.900 ; 
            RECT 101.200 19.110 101.990 19.790 ; 
            RECT 101.610 19.410 101.990 19.790 ; 
            RECT 104.610 4.385 105.400 4.790 ; 
            RECT 104.610 19.410 104.990 19.790 ; 
            RECT 104.700 4.500 104.900 19.700 ; 
            RECT 105.810 4.385 106.600 4.790 ; 
            RECT 105.810 5.010 106.190 5.390 ; 
            RECT 105.900 4.500 106.100 5.300 ; 
            RECT 109.280 4.570 109.790 7.820 ; 
            RECT 109.500 6.300 110.300 6.500 ; 
            RECT 110.010 7.410 110.390 7.790 ; 
            RECT 110.010 22.410 110.390 22.790 ; 
            RECT 110.100 6.300 110.300 22.700 ; 
            RECT 113.610 5.610 113.990 5.990 ; 
            RECT 113.700 5.700 113.900 7.700 ; 
            RECT 113.700 7.500 115.700 7.700 ; 
            RECT 114.590 6.210 116.200 6.625 ; 
            RECT 114.590 8.515 116.200 8.990 ; 
            RECT 114.810 7.410 115.190 7.790 ; 
            RECT 114.900 7.500 115.700 7.700 ; 
            RECT 115.410 6.210 115.790 6.590 ; 
            RECT 115.410 7.410 115.790 7.790 ; 
            RECT 115.410 8.610 115.790 8.990 ; 
            RECT 115.410 23.010 115.790 23.390 ; 
            RECT 115.500 8.700 115.700 23.300 ; 
            RECT 119.610 23.010 121.190 45.590 ; 
            RECT 120.210 23.010 120.590 23.390 ; 
            RECT 120.300 23.100 120.500 45.500 ; 
            RECT 122.610 5.010 122.990 5.390 ; 
            RECT 122.700 5.100 122.900 9.500 ; 
            RECT 122.700 9.300 124.100 9.500 ; 
            RECT 123.210 7.410 123.590 7.790 ; 
            RECT 123.300 7.500 124.100 7.700 ; 
            RECT 123.400 6.210 125.010 6.625 ; 
            RECT 123.400 8.515 125.010 8.990 ; 
            RECT 123.810 5.010 124.190 5.390 ; 
            RECT 123.810 7.410 124.190 7.790 ; 
            RECT 123.900 5.100 124.100 6.500 ; 
            RECT 123.900 7.500 124.700 7.700 ; 
            RECT 123.900 7.500 125.900 7.700 ; 
            RECT 123.900 8.700 124.100 9.500 ; 
            RECT 124.410 7.410 124.790 7.790 ; 
            RECT 125.610 6.210 125.990 6.590 ; 
            RECT 125.700 6.300 125.900 7.700 ; 
            RECT 131.990 6.210 133.600 6.625 ; 
            RECT 131.990 8.515 133.600 8.990 ; 
            RECT 132.210 7.410 132.590 7.790 ; 
            RECT 132.300 7.500 133.100 7.700 ; 
            RECT 132.810 6.210 133.190 6.590 ; 
            RECT 132.810 7.410 133.190 7.790 ; 
            RECT 132.900 8.700 133.100 9.500 ; 
            RECT 132.900 9.300 134.300 9.500 ; 
            RECT 134.010 6.210 134.390 6.590 ; 
            RECT 134.100 6.300 134.300 9.500 ; 
            RECT 137.610 7.410 137.990 7.790 ; 
            RECT 137.700 6.300 137.900 7.700 ; 
            RECT 137.700 6.300 138.500 6.500 ; 
            RECT 138.210 4.570 138.820 7.820 ; 
        LAYER Metal4 ;
            RECT 3.810 29.010 4.190 29.390 ; 
            RECT 3.900 29.100 10.700 29.300 ; 
            RECT 8.610 29.010 8.990 29.390 ; 
            RECT 9.675 26.080 11.625 27.985 ; 
            RECT 9.725 29.960 46.375 34.490 ; 
            RECT 10.410 29.010 10.790 29.390 ; 
            RECT 10.500 29.100 19.700 29.300 ; 
            RECT 18.375 26.080 20.325 27.985 ; 
            RECT 19.410 29.010 19.790 29.390 ; 
            RECT 19.500 29.100 28.100 29.300 ; 
            RECT 24.350 31.690 31.750 38.860 ; 
            RECT 27.810 27.810 28.190 28.190 ; 
            RECT 27.810 29.010 28.190 29.390 ; 
            RECT 27.900 27.900 35.300 28.100 ; 
            RECT 27.900 29.100 37.100 29.300 ; 
            RECT 29.610 28.410 29.990 28.790 ; 
            RECT 29.700 28.500 54.500 28.700 ; 
            RECT 35.010 27.810 35.390 28.190 ; 
            RECT 35.775 26.080 37.725 27.985 ; 
            RECT 36.810 29.010 37.190 29.390 ; 
            RECT 36.900 29.100 45.500 29.300 ; 
            RECT 44.475 26.080 46.425 27.985 ; 
            RECT 45.210 29.010 45.590 29.390 ; 
            RECT 45.300 29.100 59.300 29.300 ; 
            RECT 47.010 27.810 47.390 28.190 ; 
            RECT 47.100 27.900 54.500 28.100 ; 
            RECT 54.210 27.810 54.590 28.190 ; 
            RECT 54.210 28.410 54.590 28.790 ; 
            RECT 54.300 27.900 97.700 28.100 ; 
            RECT 55.410 11.010 55.790 11.390 ; 
            RECT 55.500 11.100 95.300 11.300 ; 
            RECT 57.810 22.410 59.390 23.990 ; 
            RECT 57.810 23.010 58.190 23.390 ; 
            RECT 57.900 23.100 59.300 23.300 ; 
            RECT 59.010 22.410 97.190 23.990 ; 
            RECT 59.010 23.010 59.390 23.390 ; 
            RECT 59.010 29.010 59.390 29.390 ; 
            RECT 59.100 23.100 97.100 23.300 ; 
            RECT 62.610 4.410 62.990 4.790 ; 
            RECT 62.700 4.500 70.700 4.700 ; 
            RECT 70.410 4.410 70.790 4.790 ; 
            RECT 71.010 5.610 71.390 5.990 ; 
            RECT 71.100 5.700 113.900 5.900 ; 
            RECT 95.010 3.810 99.590 5.390 ; 
            RECT 95.010 4.410 95.390 4.790 ; 
            RECT 95.010 6.210 95.390 6.590 ; 
            RECT 95.010 11.010 95.390 11.390 ; 
            RECT 95.100 4.500 99.500 4.700 ; 
            RECT 95.100 6.300 115.700 6.500 ; 
            RECT 96.900 22.500 97.100 23.300 ; 
            RECT 96.900 22.500 100.700 22.700 ; 
            RECT 97.410 19.410 97.790 19.790 ; 
            RECT 97.410 23.010 97.790 23.390 ; 
            RECT 97.410 27.810 97.790 28.190 ; 
            RECT 97.500 19.500 101.900 19.700 ; 
            RECT 99.210 4.410 99.590 4.790 ; 
            RECT 99.210 8.610 99.590 8.990 ; 
            RECT 99.300 8.700 115.700 8.900 ; 
            RECT 99.810 22.410 101.390 23.390 ; 
            RECT 100.410 21.810 110.390 23.390 ; 
            RECT 100.410 23.010 100.790 23.390 ; 
            RECT 100.500 22.500 100.700 23.300 ; 
            RECT 100.500 22.500 110.300 22.700 ; 
            RECT 101.610 19.410 101.990 19.790 ; 
            RECT 101.700 19.500 104.900 19.700 ; 
            RECT 104.610 19.410 104.990 19.790 ; 
            RECT 105.810 5.010 106.190 5.390 ; 
            RECT 105.900 5.100 124.100 5.300 ; 
            RECT 110.010 6.810 133.190 8.390 ; 
            RECT 110.010 7.410 110.390 7.790 ; 
            RECT 110.010 22.410 110.390 22.790 ; 
            RECT 110.100 7.500 133.100 7.700 ; 
            RECT 113.610 5.610 113.990 5.990 ; 
            RECT 115.410 6.210 115.790 6.590 ; 
            RECT 115.410 8.610 115.790 8.990 ; 
            RECT 115.410 22.410 140.990 23.990 ; 
            RECT 115.410 23.010 115.790 23.390 ; 
            RECT 115.500 23.100 140.900 23.300 ; 
            RECT 120.210 23.010 120.590 23.390 ; 
            RECT 122.610 5.010 122.990 5.390 ; 
            RECT 123.810 5.010 124.190 5.390 ; 
            RECT 125.610 6.210 125.990 6.590 ; 
            RECT 125.700 6.300 133.100 6.500 ; 
            RECT 132.810 6.210 133.190 6.590 ; 
            RECT 132.810 6.810 137.990 8.390 ; 
            RECT 132.810 7.410 133.190 7.790 ; 
            RECT 132.900 6.300 134.300 6.500 ; 
            RECT 132.900 7.500 137.900 7.700 ; 
            RECT 134.010 6.210 134.390 6.590 ; 
            RECT 137.610 7.410 137.990 7.790 ; 
            RECT 140.610 23.010 140.990 23.390 ; 
        LAYER Metal5 ;
            RECT 9.675 26.080 11.625 27.985 ; 
            RECT 9.675 26.080 20.325 27.985 ; 
            RECT 18.350 4.245 37.755 23.650 ; 
            RECT 18.375 26.080 20.325 27.985 ; 
            RECT 24.050 0.000 32.050 5.645 ; 
            RECT 24.050 4.245 32.050 5.645 ; 
            RECT 35.775 26.080 37.725 27.985 ; 
            RECT 35.775 26.080 46.425 27.985 ; 
            RECT 44.475 26.080 46.425 27.985 ; 
            RECT 57.810 23.010 58.940 23.390 ; 
            RECT 58.560 4.245 96.220 41.905 ; 
            RECT 97.100 22.700 98.100 23.700 ; 
            RECT 100.410 23.010 101.880 23.390 ; 
            RECT 101.500 4.245 139.160 41.905 ; 
            RECT 140.300 22.700 141.300 23.700 ; 
        LAYER TopMetal1 ;
            RECT 13.280 25.630 42.820 28.430 ; 
            RECT 19.230 5.125 36.870 22.765 ; 
            RECT 26.050 20.765 30.050 26.330 ; 
            RECT 59.120 4.805 95.660 41.345 ; 
            RECT 94.020 22.380 98.230 24.020 ; 
            RECT 102.060 4.805 138.600 41.345 ; 
            RECT 136.960 22.380 141.430 24.020 ; 
    END 
END hh_tripler 
END LIBRARY 

