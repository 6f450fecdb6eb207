VERSION 5.8 ; 
MACRO hh_tripler
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 143.600 BY 46.400 ;
    PIN VCC 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 120.810 45.210 121.190 46.400 ; 
        END 
    END VCC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal5 ;
                RECT 0.000 26.050 1.000 31.710 ; 
            LAYER TopMetal1 ;
                RECT 4.240 30.040 46.965 34.505 ; 
        END 
    END VSS 
    PIN RFIN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 24.640 0.000 32.640 1.000 ; 
        END 
    END RFIN 
    PIN RFOUT 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 24.940 45.400 32.340 46.400 ; 
        END 
    END RFOUT 
    OBS 
        LAYER Metal1 ;
            RECT 4.940 25.850 5.780 29.510 ; 
            RECT 4.940 25.900 5.780 29.460 ; 
            RECT 10.265 26.050 12.215 27.960 ; 
            RECT 10.265 27.720 12.215 27.960 ; 
            RECT 10.315 29.990 12.165 30.230 ; 
            RECT 10.315 29.990 12.165 31.710 ; 
            RECT 10.890 28.195 11.590 29.750 ; 
            RECT 18.965 26.050 20.915 27.960 ; 
            RECT 18.965 27.720 20.915 27.960 ; 
            RECT 19.015 29.990 20.865 30.230 ; 
            RECT 19.015 29.990 20.865 31.710 ; 
            RECT 19.590 28.195 20.290 29.750 ; 
            RECT 24.890 36.170 32.390 37.070 ; 
            RECT 24.890 36.830 32.390 37.070 ; 
            RECT 24.940 39.110 32.340 39.550 ; 
            RECT 24.940 39.110 32.340 40.950 ; 
            RECT 25.515 37.305 26.215 38.860 ; 
            RECT 27.365 37.305 28.065 38.860 ; 
            RECT 27.665 26.050 29.615 27.960 ; 
            RECT 27.665 27.720 29.615 27.960 ; 
            RECT 27.715 29.990 29.565 30.230 ; 
            RECT 27.715 29.990 29.565 31.710 ; 
            RECT 28.290 28.195 28.990 29.750 ; 
            RECT 29.215 37.305 29.915 38.860 ; 
            RECT 31.065 37.305 31.765 38.860 ; 
            RECT 36.365 26.050 38.315 27.960 ; 
            RECT 36.365 27.720 38.315 27.960 ; 
            RECT 36.415 29.990 38.265 30.230 ; 
            RECT 36.415 29.990 38.265 31.710 ; 
            RECT 36.990 28.195 37.690 29.750 ; 
            RECT 45.065 26.050 47.015 27.960 ; 
            RECT 45.065 27.720 47.015 27.960 ; 
            RECT 45.115 29.990 46.965 30.230 ; 
            RECT 45.115 29.990 46.965 31.710 ; 
            RECT 45.690 28.195 46.390 29.750 ; 
            RECT 53.765 27.720 55.715 27.960 ; 
            RECT 53.815 29.990 55.665 30.230 ; 
            RECT 54.390 28.195 55.090 29.750 ; 
            RECT 60.200 25.850 61.040 29.510 ; 
            RECT 60.200 25.900 61.040 29.460 ; 
            RECT 63.370 4.465 63.830 4.765 ; 
            RECT 68.130 4.425 68.590 4.725 ; 
            RECT 71.030 4.465 71.490 4.765 ; 
            RECT 92.110 4.425 92.570 4.725 ; 
            RECT 95.010 4.425 96.970 4.725 ; 
            RECT 95.010 11.135 96.970 11.435 ; 
            RECT 99.410 4.425 100.370 4.725 ; 
            RECT 101.770 19.150 102.730 19.450 ; 
            RECT 105.170 4.425 106.130 4.725 ; 
            RECT 106.350 4.425 107.310 4.725 ; 
            RECT 109.640 4.445 110.480 8.105 ; 
            RECT 109.640 4.495 110.480 8.055 ; 
            RECT 114.965 6.315 116.915 6.555 ; 
            RECT 115.015 8.585 116.865 8.825 ; 
            RECT 115.590 6.790 116.290 8.345 ; 
            RECT 123.665 6.315 125.615 6.555 ; 
            RECT 123.715 8.585 125.565 8.825 ; 
            RECT 124.290 6.790 124.990 8.345 ; 
            RECT 132.365 6.315 134.315 6.555 ; 
            RECT 132.415 8.585 134.265 8.825 ; 
            RECT 132.990 6.790 133.690 8.345 ; 
            RECT 138.800 4.445 139.640 8.105 ; 
            RECT 138.800 4.495 139.640 8.055 ; 
        LAYER Metal2 ;
            RECT 4.940 25.850 5.780 29.510 ; 
            RECT 10.265 26.050 12.215 27.955 ; 
            RECT 10.315 28.195 12.165 29.750 ; 
            RECT 10.315 28.195 46.965 29.750 ; 
            RECT 10.315 29.990 12.165 31.710 ; 
            RECT 18.965 26.050 20.915 27.955 ; 
            RECT 19.015 28.195 20.865 29.750 ; 
            RECT 19.015 29.990 20.865 31.710 ; 
            RECT 24.890 36.170 32.390 37.065 ; 
            RECT 24.940 37.305 32.340 38.860 ; 
            RECT 24.940 39.100 32.340 42.350 ; 
            RECT 24.940 39.100 32.340 46.400 ; 
            RECT 27.665 26.050 29.615 27.955 ; 
            RECT 27.715 28.195 29.565 29.750 ; 
            RECT 27.715 29.990 29.565 31.710 ; 
            RECT 28.500 25.500 28.700 26.900 ; 
            RECT 28.500 25.500 92.300 25.700 ; 
            RECT 28.500 30.900 28.700 32.300 ; 
            RECT 28.500 32.100 53.300 32.300 ; 
            RECT 32.150 35.665 33.790 37.065 ; 
            RECT 32.700 36.300 49.100 36.500 ; 
            RECT 36.365 26.050 38.315 27.955 ; 
            RECT 36.415 28.195 38.265 29.750 ; 
            RECT 36.415 29.990 38.265 31.710 ; 
            RECT 45.065 26.050 47.015 27.955 ; 
            RECT 45.115 28.195 46.965 29.750 ; 
            RECT 45.115 29.990 46.965 31.710 ; 
            RECT 46.775 26.050 48.415 27.450 ; 
            RECT 47.610 26.610 47.990 26.990 ; 
            RECT 48.810 36.210 49.190 36.590 ; 
            RECT 53.010 32.010 53.390 32.390 ; 
            RECT 53.815 28.195 55.665 29.750 ; 
            RECT 54.035 27.740 55.555 27.940 ; 
            RECT 54.035 30.010 55.555 30.210 ; 
            RECT 60.520 26.025 60.720 29.185 ; 
            RECT 63.230 4.515 63.970 4.715 ; 
            RECT 67.990 4.475 68.730 4.675 ; 
            RECT 70.830 4.515 71.570 4.715 ; 
            RECT 91.970 4.475 92.710 4.675 ; 
            RECT 92.010 25.410 92.390 25.790 ; 
            RECT 95.245 4.475 96.765 4.675 ; 
            RECT 95.245 11.185 96.765 11.385 ; 
            RECT 99.425 4.475 100.165 4.675 ; 
            RECT 101.825 19.200 102.565 19.400 ; 
            RECT 105.235 4.475 105.975 4.675 ; 
            RECT 106.435 4.475 107.175 4.675 ; 
            RECT 109.960 4.615 110.160 7.775 ; 
            RECT 115.015 6.790 116.865 8.345 ; 
            RECT 115.235 6.335 116.755 6.535 ; 
            RECT 115.235 8.605 116.755 8.805 ; 
            RECT 123.715 6.790 125.565 8.345 ; 
            RECT 124.045 6.335 125.565 6.535 ; 
            RECT 124.045 8.605 125.565 8.805 ; 
            RECT 132.415 6.790 134.265 8.345 ; 
            RECT 132.635 6.335 134.155 6.535 ; 
            RECT 132.635 8.605 134.155 8.805 ; 
            RECT 139.120 4.615 139.320 7.775 ; 
        LAYER Metal3 ;
            RECT 4.240 26.050 9.675 31.710 ; 
            RECT 4.240 28.195 46.965 29.750 ; 
            RECT 10.265 26.050 12.215 27.955 ; 
            RECT 10.315 29.990 12.165 31.710 ; 
            RECT 10.315 29.990 20.865 31.710 ; 
            RECT 18.965 26.050 20.915 27.955 ; 
            RECT 19.015 29.990 20.865 31.710 ; 
            RECT 24.940 37.305 32.340 38.860 ; 
            RECT 36.365 26.050 38.315 27.955 ; 
            RECT 36.415 29.990 38.265 31.710 ; 
            RECT 36.415 29.990 46.965 31.710 ; 
            RECT 45.065 26.050 47.015 27.955 ; 
            RECT 45.115 29.990 46.965 31.710 ; 
            RECT 46.725 28.195 48.365 29.750 ; 
            RECT 47.610 26.610 47.990 26.990 ; 
            RECT 47.610 29.010 47.990 29.390 ; 
            RECT 48.810 27.810 49.190 28.190 ; 
            RECT 48.810 36.210 49.190 36.590 ; 
            RECT 48.900 27.900 49.100 36.500 ; 
            RECT 53.010 32.010 53.390 32.390 ; 
            RECT 53.100 29.100 53.300 32.300 ; 
            RECT 53.100 29.100 55.100 29.300 ; 
            RECT 53.990 27.650 55.600 28.190 ; 
            RECT 53.990 29.920 55.600 30.590 ; 
            RECT 54.210 28.410 54.590 28.790 ; 
            RECT 54.210 29.010 54.590 29.390 ; 
            RECT 54.300 28.500 54.500 29.300 ; 
            RECT 54.300 28.500 55.100 28.700 ; 
            RECT 54.300 29.100 55.100 29.300 ; 
            RECT 54.810 27.810 55.190 28.190 ; 
            RECT 54.810 28.410 55.190 28.790 ; 
            RECT 54.810 29.010 55.190 29.390 ; 
            RECT 54.900 28.500 55.100 29.300 ; 
            RECT 54.900 30.300 55.100 31.100 ; 
            RECT 54.900 30.900 56.300 31.100 ; 
            RECT 56.010 11.010 56.390 11.390 ; 
            RECT 56.100 11.100 56.300 31.100 ; 
            RECT 59.610 22.410 59.990 22.790 ; 
            RECT 59.610 29.010 59.990 29.390 ; 
            RECT 59.700 22.500 59.900 27.500 ; 
            RECT 59.700 27.300 59.900 29.300 ; 
            RECT 59.700 27.300 60.500 27.500 ; 
            RECT 60.210 25.980 60.810 29.230 ; 
            RECT 63.210 4.410 63.590 4.790 ; 
            RECT 63.210 4.410 63.790 4.805 ; 
            RECT 68.010 4.385 68.550 4.790 ; 
            RECT 68.010 26.610 68.390 26.990 ; 
            RECT 68.100 4.500 68.300 26.900 ; 
            RECT 71.010 4.410 71.390 4.790 ; 
            RECT 71.010 4.410 71.390 4.805 ; 
            RECT 71.100 4.500 71.900 4.700 ; 
            RECT 71.610 5.610 71.990 5.990 ; 
            RECT 71.700 4.500 71.900 5.900 ; 
            RECT 92.010 4.385 92.530 4.790 ; 
            RECT 92.010 25.410 92.390 25.790 ; 
            RECT 92.100 4.500 92.300 25.700 ; 
            RECT 95.200 4.385 96.810 4.790 ; 
            RECT 95.200 11.010 96.810 11.475 ; 
            RECT 95.610 4.410 95.990 4.790 ; 
            RECT 95.610 6.210 95.990 6.590 ; 
            RECT 95.610 11.010 95.990 11.390 ; 
            RECT 95.700 6.300 95.900 11.300 ; 
            RECT 98.010 19.410 98.390 19.790 ; 
            RECT 98.010 23.010 98.390 23.390 ; 
            RECT 98.010 27.810 98.390 28.190 ; 
            RECT 98.100 19.500 98.300 23.300 ; 
            RECT 98.100 23.100 98.300 28.100 ; 
            RECT 99.400 4.385 100.190 4.790 ; 
            RECT 99.810 4.410 100.190 4.790 ; 
            RECT 99.810 8.610 100.190 8.990 ; 
            RECT 99.900 4.500 100.100 8.900 ; 
            RECT 101.800 19.110 102.590 19.790 ; 
            RECT 102.210 19.410 102.590 19.790 ; 
            RECT 105.210 4.385 106.000 4.790 ; 
            RECT 105.210 19.410 105.590 19.790 ; 
            RECT 105.300 4.500 105.500 19.700 ; 
            RECT 106.410 4.385 107.200 4.790 ; 
            RECT 106.410 5.010 106.790 5.390 ; 
            RECT 106.500 4.500 106.700 5.300 ; 
            RECT 109.870 4.570 110.390 7.820 ; 
            RECT 110.100 6.300 110.900 6.500 ; 
            RECT 110.610 7.410 110.990 7.790 ; 
            RECT 110.610 23.010 110.990 23.390 ; 
            RECT 110.700 6.300 110.900 7.700 ; 
            RECT 110.700 7.500 110.900 23.300 ; 
            RECT 114.210 5.610 114.590 5.990 ; 
            RECT 114.300 5.700 114.500 7.700 ; 
            RECT 114.300 7.500 116.300 7.700 ; 
            RECT 115.190 6.210 116.800 6.625 ; 
            RECT 115.190 8.515 116.800 8.990 ; 
            RECT 115.410 7.410 115.790 7.790 ; 
            RECT 115.500 7.500 116.300 7.700 ; 
            RECT 116.010 6.210 116.390 6.590 ; 
            RECT 116.010 7.410 116.390 7.790 ; 
            RECT 116.010 8.610 116.390 8.990 ; 
            RECT 116.010 23.010 116.390 23.390 ; 
            RECT 116.100 8.700 116.300 23.300 ; 
            RECT 120.210 23.010 121.790 45.590 ; 
            RECT 120.810 23.010 121.190 23.390 ; 
            RECT 120.900 23.100 121.100 45.500 ; 
            RECT 123.210 5.010 123.590 5.390 ; 
            RECT 123.300 5.100 123.500 9.500 ; 
            RECT 123.300 9.300 124.700 9.500 ; 
            RECT 123.810 7.410 124.190 7.790 ; 
            RECT 123.900 7.500 124.700 7.700 ; 
            RECT 124.000 6.210 125.610 6.625 ; 
            RECT 124.000 8.515 125.610 8.990 ; 
            RECT 124.410 5.010 124.790 5.390 ; 
            RECT 124.410 7.410 124.790 7.790 ; 
            RECT 124.500 5.100 124.700 6.500 ; 
            RECT 124.500 7.500 125.300 7.700 ; 
            RECT 124.500 7.500 126.500 7.700 ; 
            RECT 124.500 8.700 124.700 9.500 ; 
            RECT 125.010 7.410 125.390 7.790 ; 
            RECT 126.210 6.210 126.590 6.590 ; 
            RECT 126.300 6.300 126.500 7.700 ; 
            RECT 132.590 6.210 134.200 6.625 ; 
            RECT 132.590 8.515 134.200 8.990 ; 
            RECT 132.810 7.410 133.190 7.790 ; 
            RECT 132.900 7.500 133.700 7.700 ; 
            RECT 133.410 6.210 133.790 6.590 ; 
            RECT 133.410 7.410 133.790 7.790 ; 
            RECT 133.500 8.700 133.700 9.500 ; 
            RECT 133.500 9.300 134.900 9.500 ; 
            RECT 134.610 6.210 134.990 6.590 ; 
            RECT 134.700 6.300 134.900 9.500 ; 
            RECT 138.210 7.410 138.590 7.790 ; 
            RECT 138.300 6.300 138.500 7.700 ; 
            RECT 138.300 6.300 139.100 6.500 ; 
            RECT 138.810 4.570 139.410 7.820 ; 
        LAYER Metal4 ;
            RECT 4.240 26.050 9.675 31.710 ; 
            RECT 4.240 28.195 46.965 29.750 ; 
            RECT 10.265 26.050 12.215 27.955 ; 
            RECT 10.315 29.990 46.965 34.505 ; 
            RECT 18.965 26.050 20.915 27.955 ; 
            RECT 24.940 31.705 32.340 38.860 ; 
            RECT 36.365 26.050 38.315 27.955 ; 
            RECT 45.065 26.050 47.015 27.955 ; 
            RECT 47.610 26.610 47.990 26.990 ; 
            RECT 47.610 28.410 59.990 29.990 ; 
            RECT 47.610 29.010 47.990 29.390 ; 
            RECT 47.700 26.700 68.300 26.900 ; 
            RECT 47.700 29.100 59.900 29.300 ; 
            RECT 48.810 27.810 49.190 28.190 ; 
            RECT 48.900 27.900 55.100 28.100 ; 
            RECT 54.810 27.810 55.190 28.190 ; 
            RECT 54.900 27.900 98.300 28.100 ; 
            RECT 56.010 11.010 56.390 11.390 ; 
            RECT 56.100 11.100 95.900 11.300 ; 
            RECT 57.810 22.410 59.390 23.390 ; 
            RECT 58.410 23.010 58.790 23.390 ; 
            RECT 58.500 22.500 58.700 23.300 ; 
            RECT 58.500 22.500 98.900 22.700 ; 
            RECT 59.610 22.410 59.990 22.790 ; 
            RECT 59.610 29.010 59.990 29.390 ; 
            RECT 63.210 4.410 63.590 4.790 ; 
            RECT 63.300 4.500 71.300 4.700 ; 
            RECT 68.010 26.610 68.390 26.990 ; 
            RECT 71.010 4.410 71.390 4.790 ; 
            RECT 71.610 5.610 71.990 5.990 ; 
            RECT 71.700 5.700 114.500 5.900 ; 
            RECT 95.610 3.810 100.190 5.390 ; 
            RECT 95.610 4.410 95.990 4.790 ; 
            RECT 95.610 6.210 95.990 6.590 ; 
            RECT 95.610 11.010 95.990 11.390 ; 
            RECT 95.700 4.500 100.100 4.700 ; 
            RECT 95.700 6.300 116.300 6.500 ; 
            RECT 98.010 19.410 98.390 19.790 ; 
            RECT 98.010 23.010 98.390 23.390 ; 
            RECT 98.010 27.810 98.390 28.190 ; 
            RECT 98.100 19.500 102.500 19.700 ; 
            RECT 98.610 22.410 101.390 23.990 ; 
            RECT 98.700 22.500 98.900 23.300 ; 
            RECT 98.700 23.100 101.300 23.300 ; 
            RECT 99.810 4.410 100.190 4.790 ; 
            RECT 99.810 8.610 100.190 8.990 ; 
            RECT 99.900 8.700 116.300 8.900 ; 
            RECT 101.010 22.410 110.990 23.990 ; 
            RECT 101.010 23.010 101.390 23.390 ; 
            RECT 101.100 23.100 110.900 23.300 ; 
            RECT 102.210 19.410 102.590 19.790 ; 
            RECT 102.300 19.500 105.500 19.700 ; 
            RECT 105.210 19.410 105.590 19.790 ; 
            RECT 106.410 5.010 106.790 5.390 ; 
            RECT 106.500 5.100 124.700 5.300 ; 
            RECT 110.610 6.810 133.790 8.390 ; 
            RECT 110.610 7.410 110.990 7.790 ; 
            RECT 110.610 23.010 110.990 23.390 ; 
            RECT 110.700 7.500 133.700 7.700 ; 
            RECT 114.210 5.610 114.590 5.990 ; 
            RECT 116.010 6.210 116.390 6.590 ; 
            RECT 116.010 8.610 116.390 8.990 ; 
            RECT 116.010 22.410 141.590 23.990 ; 
            RECT 116.010 23.010 116.390 23.390 ; 
            RECT 116.100 23.100 141.500 23.300 ; 
            RECT 120.810 23.010 121.190 23.390 ; 
            RECT 123.210 5.010 123.590 5.390 ; 
            RECT 124.410 5.010 124.790 5.390 ; 
            RECT 126.210 6.210 126.590 6.590 ; 
            RECT 126.300 6.300 133.700 6.500 ; 
            RECT 133.410 6.210 133.790 6.590 ; 
            RECT 133.410 6.810 138.590 8.390 ; 
            RECT 133.410 7.410 133.790 7.790 ; 
            RECT 133.500 6.300 134.900 6.500 ; 
            RECT 133.500 7.500 138.500 7.700 ; 
            RECT 134.610 6.210 134.990 6.590 ; 
            RECT 138.210 7.410 138.590 7.790 ; 
            RECT 141.210 23.010 141.590 23.390 ; 
        LAYER Metal5 ;
            RECT 0.000 26.050 5.640 31.710 ; 
            RECT 4.240 26.050 9.675 31.710 ; 
            RECT 4.240 28.195 46.965 34.505 ; 
            RECT 10.265 26.050 12.215 27.955 ; 
            RECT 10.265 26.050 20.915 27.955 ; 
            RECT 18.940 4.245 38.345 23.650 ; 
            RECT 18.965 26.050 20.915 27.955 ; 
            RECT 24.640 0.000 32.640 5.645 ; 
            RECT 24.640 4.245 32.640 5.645 ; 
            RECT 36.365 26.050 38.315 27.955 ; 
            RECT 36.365 26.050 47.015 27.955 ; 
            RECT 45.065 26.050 47.015 27.955 ; 
            RECT 58.410 23.010 59.530 23.390 ; 
            RECT 59.150 4.245 96.810 41.905 ; 
            RECT 97.700 22.700 98.700 23.700 ; 
            RECT 101.010 23.010 102.470 23.390 ; 
            RECT 102.090 4.245 139.750 41.905 ; 
            RECT 140.900 22.700 141.900 23.700 ; 
        LAYER TopMetal1 ;
            RECT 4.240 26.050 9.675 34.505 ; 
            RECT 13.870 25.600 43.410 28.400 ; 
            RECT 19.820 5.125 37.460 22.765 ; 
            RECT 26.640 20.765 30.640 26.300 ; 
            RECT 59.710 4.805 96.250 41.345 ; 
            RECT 94.610 22.380 98.830 24.020 ; 
            RECT 102.650 4.805 139.190 41.345 ; 
            RECT 137.550 22.380 142.030 24.020 ; 
    END 
END hh_tripler 
END LIBRARY 

