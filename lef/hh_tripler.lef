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
            RECT 26.075 6.030 26.275 6.770 ; 
            RECT 28.830 25.915 29.570 26.115 ; 
            RECT 31.130 6.785 32.980 8.340 ; 
            RECT 31.130 15.895 32.980 17.450 ; 
            RECT 31.830 6.330 32.570 6.530 ; 
            RECT 31.830 8.600 32.570 8.800 ; 
            RECT 31.830 15.440 32.570 15.640 ; 
            RECT 31.830 17.710 32.570 17.910 ; 
            RECT 33.630 25.875 34.370 26.075 ; 
            RECT 36.445 25.915 37.185 26.115 ; 
            RECT 39.830 6.785 41.680 8.340 ; 
            RECT 39.830 15.895 41.680 17.450 ; 
            RECT 40.230 6.330 40.970 6.530 ; 
            RECT 40.230 8.600 40.970 8.800 ; 
            RECT 40.230 15.440 40.970 15.640 ; 
            RECT 40.230 17.710 40.970 17.910 ; 
            RECT 40.410 14.610 40.790 14.990 ; 
            RECT 40.500 14.700 64.700 14.900 ; 
            RECT 48.530 6.785 50.380 8.340 ; 
            RECT 48.530 15.895 50.380 17.450 ; 
            RECT 49.230 6.330 49.970 6.530 ; 
            RECT 49.230 8.600 49.970 8.800 ; 
            RECT 49.230 15.440 49.970 15.640 ; 
            RECT 49.230 17.710 49.970 17.910 ; 
            RECT 55.235 6.030 55.435 6.770 ; 
            RECT 57.525 25.875 58.265 26.075 ; 
            RECT 60.290 6.785 67.690 8.340 ; 
            RECT 61.230 25.875 61.970 26.075 ; 
            RECT 61.230 32.585 61.970 32.785 ; 
            RECT 61.410 26.610 61.790 26.990 ; 
            RECT 61.500 26.700 65.300 26.900 ; 
            RECT 63.630 6.330 64.370 6.530 ; 
            RECT 63.630 8.710 64.370 8.910 ; 
            RECT 64.410 14.610 64.790 14.990 ; 
            RECT 64.830 25.875 65.570 26.075 ; 
            RECT 65.010 26.610 65.390 26.990 ; 
            RECT 67.230 40.600 67.970 40.800 ; 
            RECT 70.830 25.875 71.570 26.075 ; 
            RECT 72.030 25.875 72.770 26.075 ; 
            RECT 75.515 27.030 75.715 27.770 ; 
            RECT 80.570 28.190 82.420 29.745 ; 
            RECT 81.030 27.735 81.770 27.935 ; 
            RECT 81.030 30.005 81.770 30.205 ; 
            RECT 89.270 28.190 91.120 29.745 ; 
            RECT 90.030 27.735 90.770 27.935 ; 
            RECT 90.030 30.005 90.770 30.205 ; 
            RECT 97.970 28.190 99.820 29.745 ; 
            RECT 98.430 27.735 99.170 27.935 ; 
            RECT 98.430 30.005 99.170 30.205 ; 
            RECT 104.675 27.030 104.875 27.770 ; 
        LAYER Metal3 ;
            RECT 0.810 14.010 1.190 14.390 ; 
            RECT 25.985 6.210 26.390 6.590 ; 
            RECT 26.010 7.410 26.390 7.790 ; 
            RECT 26.100 6.300 26.300 7.700 ; 
            RECT 29.010 25.825 29.390 26.390 ; 
            RECT 29.010 26.010 29.390 26.390 ; 
            RECT 30.810 7.410 31.190 7.790 ; 
            RECT 30.810 44.010 31.190 44.390 ; 
            RECT 30.900 7.500 31.100 16.700 ; 
            RECT 30.900 16.500 31.100 44.300 ; 
            RECT 30.900 16.500 32.300 16.700 ; 
            RECT 31.410 14.010 31.790 14.390 ; 
            RECT 31.500 6.300 31.700 15.500 ; 
            RECT 31.500 6.300 32.300 6.500 ; 
            RECT 31.500 15.300 32.300 15.500 ; 
            RECT 32.010 6.210 32.390 6.620 ; 
            RECT 32.010 7.410 32.390 7.790 ; 
            RECT 32.010 8.510 32.390 8.990 ; 
            RECT 32.010 15.210 32.390 15.730 ; 
            RECT 32.010 16.410 32.390 16.790 ; 
            RECT 32.010 17.610 32.390 17.990 ; 
            RECT 32.010 17.610 32.390 18.000 ; 
            RECT 32.100 8.700 32.300 14.900 ; 
            RECT 32.100 14.700 33.500 14.900 ; 
            RECT 32.100 15.300 32.900 15.500 ; 
            RECT 32.610 15.210 32.990 15.590 ; 
            RECT 32.700 15.300 32.900 26.300 ; 
            RECT 32.700 26.100 34.100 26.300 ; 
            RECT 33.210 17.610 33.590 17.990 ; 
            RECT 33.300 14.700 33.500 17.900 ; 
            RECT 33.810 25.785 34.190 26.390 ; 
            RECT 36.625 25.825 37.190 26.390 ; 
            RECT 36.810 26.010 37.190 26.390 ; 
            RECT 36.810 28.410 37.190 28.790 ; 
            RECT 36.900 26.100 37.100 28.700 ; 
            RECT 39.900 0.900 40.100 7.700 ; 
            RECT 39.900 0.900 40.700 1.100 ; 
            RECT 39.900 7.500 40.700 7.700 ; 
            RECT 39.900 14.100 40.100 16.700 ; 
            RECT 39.900 14.100 40.700 14.300 ; 
            RECT 39.900 16.500 40.700 16.700 ; 
            RECT 40.410 6.210 40.790 6.620 ; 
            RECT 40.410 7.410 40.790 7.790 ; 
            RECT 40.410 8.510 40.790 8.990 ; 
            RECT 40.410 14.610 40.790 14.990 ; 
            RECT 40.410 15.210 40.790 15.730 ; 
            RECT 40.410 16.410 40.790 16.790 ; 
            RECT 40.410 17.610 40.790 18.000 ; 
            RECT 40.410 32.610 40.790 32.990 ; 
            RECT 40.500 6.300 41.300 6.500 ; 
            RECT 40.500 8.700 40.700 14.300 ; 
            RECT 40.500 14.700 40.700 15.500 ; 
            RECT 40.500 17.700 40.700 32.900 ; 
            RECT 41.010 26.010 41.390 26.390 ; 
            RECT 41.100 6.300 41.300 26.300 ; 
            RECT 48.210 7.410 48.590 7.790 ; 
            RECT 48.300 7.500 48.500 16.700 ; 
            RECT 48.300 16.500 49.700 16.700 ; 
            RECT 48.900 6.300 49.100 9.500 ; 
            RECT 48.900 6.300 49.700 6.500 ; 
            RECT 48.900 9.300 49.700 9.500 ; 
            RECT 49.410 6.210 49.790 6.620 ; 
            RECT 49.410 7.410 49.790 7.790 ; 
            RECT 49.410 8.510 49.790 8.990 ; 
            RECT 49.410 15.210 49.790 15.590 ; 
            RECT 49.410 15.210 49.790 15.730 ; 
            RECT 49.410 16.410 49.790 16.790 ; 
            RECT 49.410 17.610 49.790 17.990 ; 
            RECT 49.410 17.610 49.790 18.000 ; 
            RECT 49.500 8.700 50.300 8.900 ; 
            RECT 49.500 9.300 49.700 15.500 ; 
            RECT 49.500 17.100 49.700 17.900 ; 
            RECT 49.500 17.100 50.300 17.300 ; 
            RECT 50.010 7.410 50.390 7.790 ; 
            RECT 50.100 7.500 50.300 8.900 ; 
            RECT 50.100 8.700 50.300 17.300 ; 
            RECT 55.145 6.210 55.790 6.590 ; 
            RECT 55.410 6.810 55.790 7.190 ; 
            RECT 55.500 6.300 55.700 7.100 ; 
            RECT 57.705 25.785 58.190 26.390 ; 
            RECT 57.810 26.010 58.190 26.390 ; 
            RECT 61.410 25.785 61.790 26.390 ; 
            RECT 61.410 26.610 61.790 26.990 ; 
            RECT 61.410 32.495 61.790 32.990 ; 
            RECT 61.410 32.610 61.790 32.990 ; 
            RECT 61.500 26.100 61.700 26.900 ; 
            RECT 63.810 6.210 64.190 6.620 ; 
            RECT 63.810 7.410 64.190 7.790 ; 
            RECT 63.810 8.010 64.190 8.390 ; 
            RECT 63.810 8.610 64.190 9.000 ; 
            RECT 63.900 6.300 64.700 6.500 ; 
            RECT 63.900 8.100 64.100 8.900 ; 
            RECT 64.410 14.610 64.790 14.990 ; 
            RECT 64.410 26.010 64.790 26.390 ; 
            RECT 64.500 6.300 64.700 26.300 ; 
            RECT 65.010 25.785 65.390 26.390 ; 
            RECT 65.010 26.610 65.390 26.990 ; 
            RECT 65.010 30.210 65.390 30.590 ; 
            RECT 65.100 26.100 65.300 30.500 ; 
            RECT 66.810 43.410 67.190 43.790 ; 
            RECT 66.900 40.500 67.100 43.700 ; 
            RECT 66.900 40.500 67.700 40.700 ; 
            RECT 67.410 26.010 67.790 26.390 ; 
            RECT 67.410 40.410 67.790 40.890 ; 
            RECT 67.500 26.100 67.700 40.700 ; 
            RECT 71.010 25.785 71.390 26.390 ; 
            RECT 71.010 26.010 71.390 26.390 ; 
            RECT 72.210 25.785 72.590 26.390 ; 
            RECT 72.210 27.810 72.590 28.190 ; 
            RECT 72.300 26.100 72.500 28.100 ; 
            RECT 75.210 27.210 75.805 27.590 ; 
            RECT 75.210 29.010 75.590 29.390 ; 
            RECT 75.210 44.010 75.590 44.390 ; 
            RECT 75.300 27.300 75.500 44.300 ; 
            RECT 80.610 32.610 80.990 32.990 ; 
            RECT 80.700 27.900 80.900 32.900 ; 
            RECT 80.700 27.900 81.500 28.100 ; 
            RECT 81.210 27.645 81.590 28.190 ; 
            RECT 81.210 28.410 81.590 28.790 ; 
            RECT 81.210 29.010 81.590 29.390 ; 
            RECT 81.210 29.915 81.590 30.590 ; 
            RECT 81.210 30.210 81.590 30.590 ; 
            RECT 81.210 44.010 81.590 44.390 ; 
            RECT 81.300 28.500 81.500 29.300 ; 
            RECT 81.300 30.300 81.500 44.300 ; 
            RECT 86.010 44.010 86.390 44.390 ; 
            RECT 86.100 44.100 86.300 66.500 ; 
            RECT 89.700 28.500 89.900 30.500 ; 
            RECT 89.700 28.500 90.500 28.700 ; 
            RECT 89.700 30.300 90.500 30.500 ; 
            RECT 90.210 27.645 90.590 28.190 ; 
            RECT 90.210 27.810 90.590 28.190 ; 
            RECT 90.210 29.010 90.590 29.390 ; 
            RECT 90.210 29.915 90.590 30.590 ; 
            RECT 90.300 27.900 90.500 28.700 ; 
            RECT 90.300 29.100 91.100 29.300 ; 
            RECT 90.810 27.810 91.190 28.190 ; 
            RECT 90.900 27.900 91.100 29.300 ; 
            RECT 98.100 28.500 98.300 30.500 ; 
            RECT 98.100 28.500 98.900 28.700 ; 
            RECT 98.100 30.300 98.900 30.500 ; 
            RECT 98.610 27.645 98.990 28.190 ; 
            RECT 98.610 27.810 98.990 28.190 ; 
            RECT 98.610 29.010 98.990 29.390 ; 
            RECT 98.610 29.915 98.990 30.590 ; 
            RECT 98.700 27.900 98.900 28.700 ; 
            RECT 104.585 27.210 104.990 27.590 ; 
            RECT 104.610 29.010 104.990 29.390 ; 
            RECT 104.700 27.300 104.900 29.300 ; 
            RECT 108.210 8.010 108.590 8.390 ; 
            RECT 108.300 7.500 108.500 8.300 ; 
        LAYER Metal4 ;
            RECT 0.810 14.010 1.190 14.390 ; 
            RECT 0.900 14.100 3.500 14.300 ; 
            RECT 3.210 14.010 3.590 14.390 ; 
            RECT 21.210 44.010 21.590 44.390 ; 
            RECT 21.300 44.100 31.100 44.300 ; 
            RECT 24.810 14.010 25.190 14.390 ; 
            RECT 24.900 14.100 31.700 14.300 ; 
            RECT 26.010 7.410 26.390 7.790 ; 
            RECT 26.100 7.500 32.300 7.700 ; 
            RECT 29.010 26.010 29.390 26.390 ; 
            RECT 29.100 26.100 37.100 26.300 ; 
            RECT 30.810 7.410 31.190 7.790 ; 
            RECT 30.810 44.010 31.190 44.390 ; 
            RECT 30.900 44.100 60.500 44.300 ; 
            RECT 31.410 14.010 31.790 14.390 ; 
            RECT 32.010 7.410 32.390 7.790 ; 
            RECT 32.010 17.610 32.390 17.990 ; 
            RECT 32.100 7.500 40.700 7.700 ; 
            RECT 32.100 17.700 33.500 17.900 ; 
            RECT 32.610 15.210 32.990 15.590 ; 
            RECT 32.700 15.300 49.700 15.500 ; 
            RECT 33.210 17.610 33.590 17.990 ; 
            RECT 33.300 17.700 49.700 17.900 ; 
            RECT 36.810 26.010 37.190 26.390 ; 
            RECT 36.810 28.410 37.190 28.790 ; 
            RECT 36.900 28.500 81.500 28.700 ; 
            RECT 40.410 7.410 40.790 7.790 ; 
            RECT 40.410 32.610 40.790 32.990 ; 
            RECT 40.500 7.500 49.700 7.700 ; 
            RECT 40.500 32.700 61.700 32.900 ; 
            RECT 41.010 26.010 41.390 26.390 ; 
            RECT 41.100 26.100 58.100 26.300 ; 
            RECT 48.210 7.410 48.590 7.790 ; 
            RECT 49.410 7.410 49.790 7.790 ; 
            RECT 49.410 15.210 49.790 15.590 ; 
            RECT 49.410 17.610 49.790 17.990 ; 
            RECT 49.500 6.900 49.700 7.700 ; 
            RECT 49.500 6.900 55.700 7.100 ; 
            RECT 50.010 7.410 50.390 7.790 ; 
            RECT 50.100 7.500 64.100 7.700 ; 
            RECT 55.410 6.810 55.790 7.190 ; 
            RECT 57.810 26.010 58.190 26.390 ; 
            RECT 60.300 44.100 60.500 44.900 ; 
            RECT 60.300 44.700 67.100 44.900 ; 
            RECT 60.810 44.010 61.190 44.390 ; 
            RECT 60.900 43.500 61.100 44.300 ; 
            RECT 60.900 43.500 67.100 43.700 ; 
            RECT 61.410 32.610 61.790 32.990 ; 
            RECT 61.500 32.700 80.900 32.900 ; 
            RECT 63.810 7.410 64.190 7.790 ; 
            RECT 63.810 8.010 64.190 8.390 ; 
            RECT 63.900 8.100 108.500 8.300 ; 
            RECT 64.410 26.010 64.790 26.390 ; 
            RECT 64.500 26.100 71.300 26.300 ; 
            RECT 65.010 30.210 65.390 30.590 ; 
            RECT 65.100 30.300 81.500 30.500 ; 
            RECT 66.810 43.410 67.190 43.790 ; 
            RECT 66.810 44.010 67.190 44.390 ; 
            RECT 66.900 44.100 67.100 44.900 ; 
            RECT 66.900 44.100 75.500 44.300 ; 
            RECT 67.410 26.010 67.790 26.390 ; 
            RECT 71.010 26.010 71.390 26.390 ; 
            RECT 72.210 27.810 72.590 28.190 ; 
            RECT 72.300 27.900 90.500 28.100 ; 
            RECT 75.210 29.010 75.590 29.390 ; 
            RECT 75.210 44.010 75.590 44.390 ; 
            RECT 75.300 29.100 98.900 29.300 ; 
            RECT 80.610 32.610 80.990 32.990 ; 
            RECT 81.210 28.410 81.590 28.790 ; 
            RECT 81.210 30.210 81.590 30.590 ; 
            RECT 81.210 44.010 81.590 44.390 ; 
            RECT 81.300 44.100 106.700 44.300 ; 
            RECT 86.010 44.010 86.390 44.390 ; 
            RECT 90.210 27.810 90.590 28.190 ; 
            RECT 90.810 27.810 91.190 28.190 ; 
            RECT 90.900 27.900 98.900 28.100 ; 
            RECT 98.610 27.810 98.990 28.190 ; 
            RECT 98.610 29.010 98.990 29.390 ; 
            RECT 98.700 29.100 104.900 29.300 ; 
            RECT 104.610 29.010 104.990 29.390 ; 
            RECT 106.410 44.010 106.790 44.390 ; 
            RECT 108.210 8.010 108.590 8.390 ; 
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

