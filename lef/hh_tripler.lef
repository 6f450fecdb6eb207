VERSION 5.8 ; 
MACRO hh_tripler
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 109.400 BY 67.400 ;
    PIN VCC 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 86.010 66.210 86.390 67.400 ; 
        END 
    END VCC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 40.410 0.000 40.790 1.190 ; 
        END 
    END VSS 
    PIN RFIN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.000 14.010 1.190 14.390 ; 
        END 
    END RFIN 
    PIN RFOUT 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 108.210 7.410 109.400 7.790 ; 
        END 
    END RFOUT 
    OBS 
        LAYER Metal1 ;
            RECT 25.755 4.440 26.595 8.100 ; 
            RECT 25.755 4.490 26.595 8.050 ; 
            RECT 28.925 25.865 29.385 26.165 ; 
            RECT 31.080 6.310 33.030 6.550 ; 
            RECT 31.080 15.420 33.030 15.660 ; 
            RECT 31.130 8.580 32.980 8.820 ; 
            RECT 31.130 17.690 32.980 17.930 ; 
            RECT 31.705 6.785 32.405 8.340 ; 
            RECT 31.705 15.895 32.405 17.450 ; 
            RECT 33.685 25.825 34.145 26.125 ; 
            RECT 36.585 25.865 37.045 26.165 ; 
            RECT 39.780 6.310 41.730 6.550 ; 
            RECT 39.780 15.420 41.730 15.660 ; 
            RECT 39.830 8.580 41.680 8.820 ; 
            RECT 39.830 17.690 41.680 17.930 ; 
            RECT 40.405 6.785 41.105 8.340 ; 
            RECT 40.405 15.895 41.105 17.450 ; 
            RECT 48.480 6.310 50.430 6.550 ; 
            RECT 48.480 15.420 50.430 15.660 ; 
            RECT 48.530 8.580 50.380 8.820 ; 
            RECT 48.530 17.690 50.380 17.930 ; 
            RECT 49.105 6.785 49.805 8.340 ; 
            RECT 49.105 15.895 49.805 17.450 ; 
            RECT 54.915 4.440 55.755 8.100 ; 
            RECT 54.915 4.490 55.755 8.050 ; 
            RECT 57.665 25.825 58.125 26.125 ; 
            RECT 60.240 6.310 67.740 6.550 ; 
            RECT 60.290 8.590 67.690 9.030 ; 
            RECT 60.565 25.825 62.525 26.125 ; 
            RECT 60.565 32.535 62.525 32.835 ; 
            RECT 60.865 6.785 61.565 8.340 ; 
            RECT 62.715 6.785 63.415 8.340 ; 
            RECT 64.565 6.785 65.265 8.340 ; 
            RECT 64.965 25.825 65.925 26.125 ; 
            RECT 66.415 6.785 67.115 8.340 ; 
            RECT 67.325 40.550 68.285 40.850 ; 
            RECT 70.725 25.825 71.685 26.125 ; 
            RECT 71.905 25.825 72.865 26.125 ; 
            RECT 75.195 25.845 76.035 29.505 ; 
            RECT 75.195 25.895 76.035 29.455 ; 
            RECT 80.520 27.715 82.470 27.955 ; 
            RECT 80.570 29.985 82.420 30.225 ; 
            RECT 81.145 28.190 81.845 29.745 ; 
            RECT 89.220 27.715 91.170 27.955 ; 
            RECT 89.270 29.985 91.120 30.225 ; 
            RECT 89.845 28.190 90.545 29.745 ; 
            RECT 97.920 27.715 99.870 27.955 ; 
            RECT 97.970 29.985 99.820 30.225 ; 
            RECT 98.545 28.190 99.245 29.745 ; 
            RECT 104.355 25.845 105.195 29.505 ; 
            RECT 104.355 25.895 105.195 29.455 ; 
        LAYER Metal2 ;
            RECT 26.075 4.390 26.275 8.000 ; 
            RECT 28.830 25.915 29.570 26.115 ; 
            RECT 31.010 6.330 32.980 6.530 ; 
            RECT 31.010 8.600 32.980 8.800 ; 
            RECT 31.010 15.440 32.980 15.640 ; 
            RECT 31.010 17.710 32.980 17.910 ; 
            RECT 31.130 6.785 32.980 8.340 ; 
            RECT 31.130 15.895 32.980 17.450 ; 
            RECT 33.630 25.875 34.370 26.075 ; 
            RECT 36.445 25.915 37.185 26.115 ; 
            RECT 39.820 6.330 41.790 6.530 ; 
            RECT 39.820 8.600 41.790 8.800 ; 
            RECT 39.820 15.440 41.790 15.640 ; 
            RECT 39.820 17.710 41.790 17.910 ; 
            RECT 39.830 6.785 41.680 8.340 ; 
            RECT 39.830 15.895 41.680 17.450 ; 
            RECT 40.410 14.610 40.790 14.990 ; 
            RECT 40.500 14.700 70.700 14.900 ; 
            RECT 48.410 6.330 50.380 6.530 ; 
            RECT 48.410 8.600 50.380 8.800 ; 
            RECT 48.410 15.440 50.380 15.640 ; 
            RECT 48.410 17.710 50.380 17.910 ; 
            RECT 48.530 6.785 50.380 8.340 ; 
            RECT 48.530 15.895 50.380 17.450 ; 
            RECT 55.235 4.390 55.435 8.000 ; 
            RECT 57.525 25.875 58.265 26.075 ; 
            RECT 60.290 6.785 67.690 8.340 ; 
            RECT 60.350 6.330 67.650 6.530 ; 
            RECT 60.350 8.710 67.650 8.910 ; 
            RECT 60.410 25.875 62.380 26.075 ; 
            RECT 60.410 32.585 62.380 32.785 ; 
            RECT 64.830 25.875 65.980 26.075 ; 
            RECT 67.230 40.600 68.380 40.800 ; 
            RECT 70.410 14.610 70.790 14.990 ; 
            RECT 70.830 25.875 71.570 26.075 ; 
            RECT 72.030 25.875 72.770 26.075 ; 
            RECT 75.515 25.800 75.715 29.410 ; 
            RECT 80.570 28.190 82.420 29.745 ; 
            RECT 80.620 27.735 82.590 27.935 ; 
            RECT 80.620 30.005 82.590 30.205 ; 
            RECT 89.210 27.735 91.180 27.935 ; 
            RECT 89.210 30.005 91.180 30.205 ; 
            RECT 89.270 28.190 91.120 29.745 ; 
            RECT 97.970 28.190 99.820 29.745 ; 
            RECT 98.020 27.735 99.990 27.935 ; 
            RECT 98.020 30.005 99.990 30.205 ; 
            RECT 104.675 25.800 104.875 29.410 ; 
        LAYER Metal3 ;
            RECT 0.810 14.010 1.190 14.390 ; 
            RECT 25.985 4.570 26.390 7.820 ; 
            RECT 26.100 6.300 26.900 6.500 ; 
            RECT 26.610 7.410 26.990 7.790 ; 
            RECT 26.700 6.300 26.900 7.700 ; 
            RECT 29.010 25.825 29.390 26.390 ; 
            RECT 29.010 27.210 29.390 27.590 ; 
            RECT 29.100 26.100 29.300 27.500 ; 
            RECT 30.210 7.410 30.590 7.790 ; 
            RECT 30.210 44.010 30.590 44.390 ; 
            RECT 30.300 7.500 30.500 16.700 ; 
            RECT 30.300 16.500 30.500 44.300 ; 
            RECT 30.300 16.500 32.300 16.700 ; 
            RECT 31.190 6.210 32.800 6.620 ; 
            RECT 31.190 8.510 32.800 8.990 ; 
            RECT 31.190 15.210 32.800 15.730 ; 
            RECT 31.190 17.610 32.800 18.000 ; 
            RECT 31.410 7.410 31.790 7.790 ; 
            RECT 31.410 16.410 31.790 16.790 ; 
            RECT 31.410 17.010 31.790 17.390 ; 
            RECT 31.500 7.500 32.300 7.700 ; 
            RECT 31.500 16.500 31.700 17.300 ; 
            RECT 31.500 16.500 32.300 16.700 ; 
            RECT 31.500 17.100 32.300 17.300 ; 
            RECT 32.010 7.410 32.390 7.790 ; 
            RECT 32.010 15.210 32.390 15.590 ; 
            RECT 32.010 16.410 32.390 16.790 ; 
            RECT 32.010 17.010 32.390 17.390 ; 
            RECT 32.100 5.700 32.300 6.500 ; 
            RECT 32.100 5.700 33.500 5.900 ; 
            RECT 32.100 7.500 32.900 7.700 ; 
            RECT 32.100 8.700 32.300 14.900 ; 
            RECT 32.100 14.700 33.500 14.900 ; 
            RECT 32.100 16.500 32.300 17.300 ; 
            RECT 32.100 16.500 32.900 16.700 ; 
            RECT 32.100 17.100 32.900 17.300 ; 
            RECT 32.100 17.700 32.300 18.500 ; 
            RECT 32.100 18.300 33.500 18.500 ; 
            RECT 32.610 7.410 32.990 7.790 ; 
            RECT 32.610 16.410 32.990 16.790 ; 
            RECT 32.610 17.010 32.990 17.390 ; 
            RECT 32.700 16.500 32.900 17.300 ; 
            RECT 33.210 14.010 33.590 14.390 ; 
            RECT 33.210 17.610 33.590 17.990 ; 
            RECT 33.300 5.700 33.500 14.300 ; 
            RECT 33.300 14.100 34.100 14.300 ; 
            RECT 33.300 14.700 33.500 18.500 ; 
            RECT 33.300 24.900 33.500 26.300 ; 
            RECT 33.300 24.900 34.100 25.100 ; 
            RECT 33.300 26.100 34.100 26.300 ; 
            RECT 33.810 25.785 34.190 26.390 ; 
            RECT 33.900 14.100 34.100 25.100 ; 
            RECT 36.625 25.825 37.190 26.390 ; 
            RECT 36.810 27.210 37.190 27.590 ; 
            RECT 36.900 26.100 37.100 27.500 ; 
            RECT 39.210 0.810 40.790 1.790 ; 
            RECT 39.210 7.410 39.590 7.790 ; 
            RECT 39.300 0.900 39.500 7.700 ; 
            RECT 39.300 0.900 40.700 1.100 ; 
            RECT 39.300 14.700 39.500 16.700 ; 
            RECT 39.300 14.700 40.100 14.900 ; 
            RECT 39.300 16.500 40.700 16.700 ; 
            RECT 39.810 7.410 40.190 7.790 ; 
            RECT 39.810 16.410 40.190 16.790 ; 
            RECT 39.810 17.010 40.190 17.390 ; 
            RECT 39.900 7.500 40.700 7.700 ; 
            RECT 39.900 14.100 40.100 14.900 ; 
            RECT 39.900 14.100 40.700 14.300 ; 
            RECT 39.900 16.500 40.100 17.300 ; 
            RECT 39.900 16.500 40.700 16.700 ; 
            RECT 39.900 17.100 40.700 17.300 ; 
            RECT 40.000 6.210 41.610 6.620 ; 
            RECT 40.000 8.510 41.610 8.990 ; 
            RECT 40.000 15.210 41.610 15.730 ; 
            RECT 40.000 17.610 41.610 18.000 ; 
            RECT 40.410 5.610 40.790 5.990 ; 
            RECT 40.410 7.410 40.790 7.790 ; 
            RECT 40.410 14.610 40.790 14.990 ; 
            RECT 40.410 16.410 40.790 16.790 ; 
            RECT 40.410 17.010 40.790 17.390 ; 
            RECT 40.410 32.610 40.790 32.990 ; 
            RECT 40.500 5.700 40.700 6.500 ; 
            RECT 40.500 7.500 41.300 7.700 ; 
            RECT 40.500 8.700 40.700 14.300 ; 
            RECT 40.500 14.700 40.700 15.500 ; 
            RECT 40.500 16.500 40.700 17.300 ; 
            RECT 40.500 16.500 41.300 16.700 ; 
            RECT 40.500 17.100 41.300 17.300 ; 
            RECT 40.500 17.700 40.700 32.900 ; 
            RECT 41.010 7.410 41.390 7.790 ; 
            RECT 41.010 16.410 41.390 16.790 ; 
            RECT 41.010 17.010 41.390 17.390 ; 
            RECT 41.100 16.500 41.300 17.300 ; 
            RECT 47.010 6.210 47.390 6.590 ; 
            RECT 47.010 15.210 47.390 15.590 ; 
            RECT 47.100 6.300 47.300 15.500 ; 
            RECT 47.610 7.410 47.990 7.790 ; 
            RECT 47.700 7.500 47.900 16.700 ; 
            RECT 47.700 16.500 49.700 16.700 ; 
            RECT 48.590 6.210 50.200 6.620 ; 
            RECT 48.590 8.510 50.200 8.990 ; 
            RECT 48.590 15.210 50.200 15.730 ; 
            RECT 48.590 17.610 50.200 18.000 ; 
            RECT 48.810 7.410 49.190 7.790 ; 
            RECT 48.810 16.410 49.190 16.790 ; 
            RECT 48.810 17.010 49.190 17.390 ; 
            RECT 48.900 7.500 49.700 7.700 ; 
            RECT 48.900 16.500 49.100 17.300 ; 
            RECT 48.900 16.500 49.700 16.700 ; 
            RECT 48.900 17.100 49.700 17.300 ; 
            RECT 49.410 6.210 49.790 6.590 ; 
            RECT 49.410 7.410 49.790 7.790 ; 
            RECT 49.410 15.210 49.790 15.590 ; 
            RECT 49.410 16.410 49.790 16.790 ; 
            RECT 49.410 17.010 49.790 17.390 ; 
            RECT 49.410 17.610 49.790 17.990 ; 
            RECT 49.500 7.500 50.300 7.700 ; 
            RECT 49.500 8.700 49.700 9.500 ; 
            RECT 49.500 9.300 50.900 9.500 ; 
            RECT 49.500 16.500 49.700 17.300 ; 
            RECT 49.500 16.500 50.300 16.700 ; 
            RECT 49.500 17.100 50.300 17.300 ; 
            RECT 50.010 7.410 50.390 7.790 ; 
            RECT 50.010 16.410 50.390 16.790 ; 
            RECT 50.010 17.010 50.390 17.390 ; 
            RECT 50.100 16.500 50.300 17.300 ; 
            RECT 50.610 7.410 50.990 7.790 ; 
            RECT 50.610 17.610 50.990 17.990 ; 
            RECT 50.700 7.500 50.900 9.500 ; 
            RECT 50.700 9.300 50.900 17.900 ; 
            RECT 55.145 4.570 55.790 7.820 ; 
            RECT 55.410 6.210 55.790 6.590 ; 
            RECT 57.705 25.785 58.190 26.390 ; 
            RECT 57.900 26.100 58.700 26.300 ; 
            RECT 58.410 5.610 58.790 5.990 ; 
            RECT 58.500 5.700 58.700 26.300 ; 
            RECT 60.530 6.210 67.470 6.620 ; 
            RECT 60.530 8.610 67.470 9.000 ; 
            RECT 60.590 25.785 62.200 26.390 ; 
            RECT 60.590 32.495 62.200 32.990 ; 
            RECT 60.810 7.410 61.190 7.790 ; 
            RECT 60.810 40.410 61.190 40.790 ; 
            RECT 60.810 44.010 61.190 44.390 ; 
            RECT 60.900 7.500 61.700 7.700 ; 
            RECT 60.900 40.500 61.100 44.300 ; 
            RECT 61.410 7.410 61.790 7.790 ; 
            RECT 61.410 26.010 61.790 26.390 ; 
            RECT 61.410 32.610 61.790 32.990 ; 
            RECT 61.500 7.500 62.300 7.700 ; 
            RECT 62.010 7.410 62.390 7.790 ; 
            RECT 62.100 7.500 62.900 7.700 ; 
            RECT 62.610 7.410 62.990 7.790 ; 
            RECT 62.700 7.500 63.500 7.700 ; 
            RECT 63.210 7.410 63.590 7.790 ; 
            RECT 63.300 7.500 64.100 7.700 ; 
            RECT 63.810 6.210 64.190 6.590 ; 
            RECT 63.810 7.410 64.190 7.790 ; 
            RECT 63.810 8.610 64.190 8.990 ; 
            RECT 63.900 7.500 64.700 7.700 ; 
            RECT 64.410 7.410 64.790 7.790 ; 
            RECT 64.500 7.500 65.300 7.700 ; 
            RECT 65.010 7.410 65.390 7.790 ; 
            RECT 65.010 25.785 65.800 26.390 ; 
            RECT 65.010 26.010 65.390 26.390 ; 
            RECT 65.010 30.210 65.390 30.590 ; 
            RECT 65.100 7.500 65.900 7.700 ; 
            RECT 65.100 26.100 65.300 30.500 ; 
            RECT 65.610 7.410 65.990 7.790 ; 
            RECT 65.700 7.500 66.500 7.700 ; 
            RECT 66.210 7.410 66.590 7.790 ; 
            RECT 66.300 7.500 67.100 7.700 ; 
            RECT 66.810 7.410 67.190 7.790 ; 
            RECT 67.410 40.410 67.790 40.790 ; 
            RECT 67.410 40.410 68.200 40.890 ; 
            RECT 70.410 6.210 70.790 6.590 ; 
            RECT 70.410 14.610 70.790 14.990 ; 
            RECT 70.410 40.410 70.790 40.790 ; 
            RECT 70.500 6.300 70.700 26.300 ; 
            RECT 70.500 26.100 70.700 40.700 ; 
            RECT 70.500 26.100 71.300 26.300 ; 
            RECT 71.010 25.785 71.390 26.390 ; 
            RECT 72.210 25.785 72.590 26.390 ; 
            RECT 72.210 26.610 72.590 26.990 ; 
            RECT 72.300 26.100 72.500 26.900 ; 
            RECT 74.610 29.010 74.990 29.390 ; 
            RECT 74.610 43.410 74.990 43.790 ; 
            RECT 74.700 27.300 74.900 43.700 ; 
            RECT 74.700 27.300 75.500 27.500 ; 
            RECT 75.210 25.980 75.805 29.230 ; 
            RECT 79.410 27.810 79.790 28.190 ; 
            RECT 79.410 32.610 79.790 32.990 ; 
            RECT 79.500 27.900 79.700 32.900 ; 
            RECT 80.010 27.210 80.390 27.590 ; 
            RECT 80.100 27.300 80.300 28.700 ; 
            RECT 80.100 28.500 81.500 28.700 ; 
            RECT 80.610 28.410 80.990 28.790 ; 
            RECT 80.610 29.010 80.990 29.390 ; 
            RECT 80.700 28.500 80.900 29.300 ; 
            RECT 80.700 28.500 81.500 28.700 ; 
            RECT 80.700 29.100 81.500 29.300 ; 
            RECT 80.800 27.645 82.410 28.190 ; 
            RECT 80.800 29.915 82.410 30.590 ; 
            RECT 81.210 27.810 81.590 28.190 ; 
            RECT 81.210 28.410 81.590 28.790 ; 
            RECT 81.210 29.010 81.590 29.390 ; 
            RECT 81.210 30.210 81.590 30.590 ; 
            RECT 81.210 44.010 81.590 44.390 ; 
            RECT 81.300 28.500 81.500 29.300 ; 
            RECT 81.300 28.500 82.100 28.700 ; 
            RECT 81.300 29.100 82.100 29.300 ; 
            RECT 81.300 30.300 81.500 44.300 ; 
            RECT 81.810 28.410 82.190 28.790 ; 
            RECT 81.810 29.010 82.190 29.390 ; 
            RECT 81.900 28.500 82.100 29.300 ; 
            RECT 85.410 44.010 86.990 66.590 ; 
            RECT 86.010 44.010 86.390 44.390 ; 
            RECT 86.100 44.100 86.300 66.500 ; 
            RECT 88.410 30.210 88.790 30.590 ; 
            RECT 88.500 29.100 88.700 30.500 ; 
            RECT 88.500 29.100 90.500 29.300 ; 
            RECT 89.390 27.645 91.000 28.190 ; 
            RECT 89.390 29.915 91.000 30.590 ; 
            RECT 89.610 28.410 89.990 28.790 ; 
            RECT 89.610 29.010 89.990 29.390 ; 
            RECT 89.700 28.500 89.900 29.300 ; 
            RECT 89.700 28.500 90.500 28.700 ; 
            RECT 89.700 29.100 90.500 29.300 ; 
            RECT 90.210 27.810 90.590 28.190 ; 
            RECT 90.210 28.410 90.590 28.790 ; 
            RECT 90.210 29.010 90.590 29.390 ; 
            RECT 90.300 28.500 90.500 29.300 ; 
            RECT 90.300 30.300 90.500 31.100 ; 
            RECT 90.300 30.900 91.700 31.100 ; 
            RECT 91.410 27.810 91.790 28.190 ; 
            RECT 91.500 27.900 91.700 31.100 ; 
            RECT 97.410 27.810 97.790 28.190 ; 
            RECT 97.410 30.210 97.790 30.590 ; 
            RECT 97.500 27.900 97.700 30.500 ; 
            RECT 98.010 28.410 98.390 28.790 ; 
            RECT 98.010 29.010 98.390 29.390 ; 
            RECT 98.100 28.500 98.300 29.300 ; 
            RECT 98.100 28.500 98.900 28.700 ; 
            RECT 98.100 29.100 98.900 29.300 ; 
            RECT 98.200 27.645 99.810 28.190 ; 
            RECT 98.200 29.915 99.810 30.590 ; 
            RECT 98.610 27.810 98.990 28.190 ; 
            RECT 98.610 28.410 98.990 28.790 ; 
            RECT 98.610 29.010 98.990 29.390 ; 
            RECT 98.610 30.210 98.990 30.590 ; 
            RECT 98.700 28.500 98.900 29.300 ; 
            RECT 98.700 28.500 99.500 28.700 ; 
            RECT 98.700 29.100 99.500 29.300 ; 
            RECT 99.210 28.410 99.590 28.790 ; 
            RECT 99.210 29.010 99.590 29.390 ; 
            RECT 99.300 28.500 99.500 29.300 ; 
            RECT 104.585 25.980 104.990 29.230 ; 
            RECT 104.700 27.300 105.500 27.500 ; 
            RECT 105.210 29.010 105.590 29.390 ; 
            RECT 105.300 27.300 105.500 29.300 ; 
            RECT 107.610 7.410 108.590 8.990 ; 
            RECT 108.210 8.610 108.590 8.990 ; 
            RECT 108.300 7.500 108.500 8.900 ; 
        LAYER Metal4 ;
            RECT 0.810 13.410 3.590 14.990 ; 
            RECT 0.810 14.010 1.190 14.390 ; 
            RECT 0.900 14.100 3.500 14.300 ; 
            RECT 3.210 14.010 3.590 14.390 ; 
            RECT 21.210 43.410 30.590 44.990 ; 
            RECT 21.210 44.010 21.590 44.390 ; 
            RECT 21.300 44.100 30.500 44.300 ; 
            RECT 24.810 13.410 32.390 14.990 ; 
            RECT 24.810 14.010 25.190 14.390 ; 
            RECT 24.900 14.100 32.300 14.300 ; 
            RECT 26.610 6.810 32.390 8.390 ; 
            RECT 26.610 7.410 26.990 7.790 ; 
            RECT 26.700 7.500 32.300 7.700 ; 
            RECT 29.010 27.210 29.390 27.590 ; 
            RECT 29.100 27.300 37.100 27.500 ; 
            RECT 30.210 7.410 30.590 7.790 ; 
            RECT 30.210 43.410 60.590 44.990 ; 
            RECT 30.210 44.010 30.590 44.390 ; 
            RECT 30.300 44.100 60.500 44.300 ; 
            RECT 31.410 14.010 32.990 15.590 ; 
            RECT 32.010 6.810 40.790 8.390 ; 
            RECT 32.010 7.410 32.390 7.790 ; 
            RECT 32.010 13.410 33.590 14.990 ; 
            RECT 32.010 14.610 49.790 16.190 ; 
            RECT 32.010 15.210 32.390 15.590 ; 
            RECT 32.100 7.500 40.700 7.700 ; 
            RECT 32.100 14.100 32.300 15.500 ; 
            RECT 32.100 14.100 33.500 14.300 ; 
            RECT 32.100 15.300 49.700 15.500 ; 
            RECT 33.210 14.010 33.590 14.390 ; 
            RECT 33.210 17.010 49.790 18.590 ; 
            RECT 33.210 17.610 33.590 17.990 ; 
            RECT 33.300 17.700 49.700 17.900 ; 
            RECT 36.810 27.210 37.190 27.590 ; 
            RECT 36.900 27.300 80.300 27.500 ; 
            RECT 39.210 7.410 39.590 7.790 ; 
            RECT 40.410 5.610 40.790 5.990 ; 
            RECT 40.410 6.810 49.790 8.390 ; 
            RECT 40.410 7.410 40.790 7.790 ; 
            RECT 40.410 32.610 40.790 32.990 ; 
            RECT 40.500 5.700 58.700 5.900 ; 
            RECT 40.500 7.500 49.700 7.700 ; 
            RECT 40.500 32.700 61.700 32.900 ; 
            RECT 47.010 6.210 47.390 6.590 ; 
            RECT 47.010 15.210 47.390 15.590 ; 
            RECT 47.100 6.300 49.700 6.500 ; 
            RECT 47.610 7.410 47.990 7.790 ; 
            RECT 49.410 6.210 49.790 6.590 ; 
            RECT 49.410 6.810 50.390 8.390 ; 
            RECT 49.410 7.410 49.790 7.790 ; 
            RECT 49.410 15.210 49.790 15.590 ; 
            RECT 49.410 17.010 50.990 18.590 ; 
            RECT 49.410 17.610 49.790 17.990 ; 
            RECT 49.500 7.500 50.300 7.700 ; 
            RECT 49.500 17.700 50.900 17.900 ; 
            RECT 50.100 6.300 50.300 7.700 ; 
            RECT 50.100 6.300 55.700 6.500 ; 
            RECT 50.610 6.810 64.190 8.390 ; 
            RECT 50.610 7.410 50.990 7.790 ; 
            RECT 50.610 17.610 50.990 17.990 ; 
            RECT 50.700 7.500 64.100 7.700 ; 
            RECT 55.410 6.210 55.790 6.590 ; 
            RECT 58.410 5.610 58.790 5.990 ; 
            RECT 60.300 43.500 60.500 44.300 ; 
            RECT 60.300 43.500 67.100 43.700 ; 
            RECT 60.810 40.410 61.190 40.790 ; 
            RECT 60.810 44.010 61.190 44.390 ; 
            RECT 60.900 40.500 67.700 40.700 ; 
            RECT 61.410 25.410 65.390 26.990 ; 
            RECT 61.410 26.010 61.790 26.390 ; 
            RECT 61.410 32.610 61.790 32.990 ; 
            RECT 61.500 26.100 65.300 26.300 ; 
            RECT 61.500 32.700 79.700 32.900 ; 
            RECT 63.810 6.210 64.190 6.590 ; 
            RECT 63.810 7.410 64.190 7.790 ; 
            RECT 63.810 8.610 64.190 8.990 ; 
            RECT 63.900 6.300 70.700 6.500 ; 
            RECT 63.900 8.700 108.500 8.900 ; 
            RECT 65.010 26.010 65.390 26.390 ; 
            RECT 65.010 30.210 65.390 30.590 ; 
            RECT 65.100 30.300 81.500 30.500 ; 
            RECT 66.210 43.410 67.790 44.390 ; 
            RECT 66.810 42.810 74.990 44.390 ; 
            RECT 66.810 44.010 67.190 44.390 ; 
            RECT 66.900 43.500 67.100 44.300 ; 
            RECT 66.900 43.500 74.900 43.700 ; 
            RECT 67.410 40.410 67.790 40.790 ; 
            RECT 67.500 40.500 70.700 40.700 ; 
            RECT 70.410 6.210 70.790 6.590 ; 
            RECT 70.410 40.410 70.790 40.790 ; 
            RECT 72.210 26.610 72.590 26.990 ; 
            RECT 72.300 26.700 90.500 26.900 ; 
            RECT 74.610 28.410 98.990 29.990 ; 
            RECT 74.610 29.010 74.990 29.390 ; 
            RECT 74.610 43.410 74.990 43.790 ; 
            RECT 74.700 29.100 98.900 29.300 ; 
            RECT 79.410 27.810 79.790 28.190 ; 
            RECT 79.410 32.610 79.790 32.990 ; 
            RECT 79.500 27.900 81.500 28.100 ; 
            RECT 80.010 27.210 80.390 27.590 ; 
            RECT 81.210 27.810 81.590 28.190 ; 
            RECT 81.210 30.210 81.590 30.590 ; 
            RECT 81.210 43.410 106.790 44.990 ; 
            RECT 81.210 44.010 81.590 44.390 ; 
            RECT 81.300 44.100 106.700 44.300 ; 
            RECT 86.010 44.010 86.390 44.390 ; 
            RECT 88.410 30.210 88.790 30.590 ; 
            RECT 88.500 30.300 98.900 30.500 ; 
            RECT 90.210 27.810 90.590 28.190 ; 
            RECT 90.300 26.700 90.500 28.100 ; 
            RECT 90.300 27.900 91.700 28.100 ; 
            RECT 91.410 27.810 91.790 28.190 ; 
            RECT 97.410 27.810 97.790 28.190 ; 
            RECT 97.410 30.210 97.790 30.590 ; 
            RECT 97.500 27.900 98.900 28.100 ; 
            RECT 98.610 27.810 98.990 28.190 ; 
            RECT 98.610 28.410 105.590 29.990 ; 
            RECT 98.610 29.010 98.990 29.390 ; 
            RECT 98.610 30.210 98.990 30.590 ; 
            RECT 98.700 29.100 105.500 29.300 ; 
            RECT 105.210 29.010 105.590 29.390 ; 
            RECT 106.410 44.010 106.790 44.390 ; 
            RECT 108.210 8.610 108.590 8.990 ; 
        LAYER Metal5 ;
            RECT 3.210 14.010 4.620 14.390 ; 
            RECT 4.240 4.240 23.645 23.645 ; 
            RECT 21.210 44.010 22.365 44.390 ; 
            RECT 21.985 25.645 59.645 63.305 ; 
            RECT 24.500 13.700 25.500 14.700 ; 
            RECT 60.500 43.700 61.500 44.700 ; 
            RECT 66.810 44.010 68.025 44.390 ; 
            RECT 67.645 25.645 105.305 63.305 ; 
            RECT 106.100 43.700 107.100 44.700 ; 
        LAYER TopMetal1 ;
            RECT 5.120 5.120 22.760 22.760 ; 
            RECT 21.120 13.380 25.630 15.020 ; 
            RECT 22.545 26.205 59.085 62.745 ; 
            RECT 57.445 43.380 61.630 45.020 ; 
            RECT 68.205 26.205 104.745 62.745 ; 
            RECT 103.105 43.380 107.230 45.020 ; 
    END 
END hh_tripler 
END LIBRARY 

