* ringing check: 1 mV ripple on a 1 us exponential recovery

* known output waveform
VCLEAN clean 0 pwl(0 1.40 10u 1.40 10.1u 1.20 10.14u 1.207450 10.18u 1.214608 10.22u 1.221485
+ 10.26u 1.228093 10.3u 1.234441 10.34u 1.240541 10.38u 1.246401 10.42u 1.252032 10.46u 1.257441
+ 10.5u 1.262639 10.54u 1.267633 10.58u 1.272431 10.62u 1.277041 10.66u 1.281470 10.7u 1.285726
+ 10.74u 1.289814 10.78u 1.293743 10.82u 1.297517 10.86u 1.301143 10.9u 1.304627 10.94u 1.307975
+ 10.98u 1.311191 11.02u 1.314281 11.06u 1.317250 11.1u 1.320103 11.14u 1.322844 11.18u 1.325477
+ 11.22u 1.328007 11.26u 1.330438 11.3u 1.332773 11.34u 1.335017 11.38u 1.337173 11.42u 1.339244
+ 11.46u 1.341234 11.5u 1.343147 11.54u 1.344984 11.58u 1.346749 11.62u 1.348445 11.66u 1.350074
+ 11.7u 1.351640 11.74u 1.353144 11.78u 1.354589 11.82u 1.355977 11.86u 1.357311 11.9u 1.358593
+ 11.94u 1.359825 11.98u 1.361008 12.02u 1.362145 12.06u 1.363237 12.1u 1.364286 12.14u 1.365295
+ 12.18u 1.366263 12.22u 1.367194 12.26u 1.368088 12.3u 1.368947 12.34u 1.369773 12.38u 1.370566
+ 12.42u 1.371328 12.46u 1.372060 12.5u 1.372764 12.54u 1.373439 12.58u 1.374089 12.62u 1.374713
+ 12.66u 1.375312 12.7u 1.375888 12.74u 1.376441 12.78u 1.376973 12.82u 1.377484 12.86u 1.377975
+ 12.9u 1.378446 12.94u 1.378899 12.98u 1.379334 13.02u 1.379753 13.06u 1.380154 13.1u 1.380540
+ 13.14u 1.380911 13.18u 1.381268 13.22u 1.381610 13.26u 1.381939 13.3u 1.382255 13.34u 1.382559
+ 13.38u 1.382851 13.42u 1.383131 13.46u 1.383400 13.5u 1.383659 13.54u 1.383908 13.58u 1.384147
+ 13.62u 1.384376 13.66u 1.384597 13.7u 1.384808 13.74u 1.385012 13.78u 1.385208 13.82u 1.385396
+ 13.86u 1.385576 13.9u 1.385750 13.94u 1.385916 13.98u 1.386076 14.02u 1.386230 14.06u 1.386378
+ 14.1u 1.386520 14.14u 1.386656 14.18u 1.386788 14.22u 1.386914 14.26u 1.387035 14.3u 1.387151
+ 14.34u 1.387263 14.38u 1.387370 14.42u 1.387473 14.46u 1.387572 14.5u 1.387667 14.54u 1.387759
+ 14.58u 1.387847 14.62u 1.387931 14.66u 1.388012 14.7u 1.388090 14.74u 1.388165 14.78u 1.388237
+ 14.82u 1.388306 14.86u 1.388373 14.9u 1.388436 14.94u 1.388498 14.98u 1.388557 15.02u 1.388613
+ 15.06u 1.388668 15.1u 1.388720 15.14u 1.388770 15.18u 1.388818 15.22u 1.388865 15.26u 1.388909
+ 15.3u 1.388952 15.34u 1.388993 15.38u 1.389032 15.42u 1.389070 15.46u 1.389107 15.5u 1.389142
+ 15.54u 1.389175 15.58u 1.389208 15.62u 1.389239 15.66u 1.389269 15.7u 1.389297 15.74u 1.389325
+ 15.78u 1.389351 15.82u 1.389377 15.86u 1.389401 15.9u 1.389425 15.94u 1.389447 15.98u 1.389469
+ 16.02u 1.389490 16.06u 1.389510 16.1u 1.389529 31u 1.39 31.1u 1.55 31.14u 1.544118
+ 31.18u 1.538467 31.22u 1.533038 31.26u 1.527822 31.3u 1.522810 31.34u 1.517994 31.38u 1.513368
+ 31.42u 1.508922 31.46u 1.504651 31.5u 1.500548 31.54u 1.496605 31.58u 1.492818 31.62u 1.489178
+ 31.66u 1.485681 31.7u 1.482322 31.74u 1.479094 31.78u 1.475993 31.82u 1.473013 31.86u 1.470150
+ 31.9u 1.467399 31.94u 1.464757 31.98u 1.462217 32.02u 1.459778 32.06u 1.457434 32.1u 1.455182
+ 32.14u 1.453018 32.18u 1.450939 32.22u 1.448942 32.26u 1.447023 32.3u 1.445179 32.34u 1.443408
+ 32.38u 1.441706 32.42u 1.440070 32.46u 1.438499 32.5u 1.436990 32.54u 1.435539 32.58u 1.434146
+ 32.62u 1.432807 32.66u 1.431520 32.7u 1.430284 32.74u 1.429097 32.78u 1.427956 32.82u 1.426860
+ 32.86u 1.425807 32.9u 1.424795 32.94u 1.423823 32.98u 1.422889 33.02u 1.421991 33.06u 1.421129
+ 33.1u 1.420300 33.14u 1.419504 33.18u 1.418740 33.22u 1.418005 33.26u 1.417299 33.3u 1.416620
+ 33.34u 1.415969 33.38u 1.415343 33.42u 1.414741 33.46u 1.414163 33.5u 1.413608 33.54u 1.413074
+ 33.58u 1.412561 33.62u 1.412069 33.66u 1.411596 33.7u 1.411141 33.74u 1.410704 33.78u 1.410284
+ 33.82u 1.409881 33.86u 1.409494 33.9u 1.409122 33.94u 1.408764 33.98u 1.408420 34.02u 1.408090
+ 34.06u 1.407773 34.1u 1.407468 34.14u 1.407175 34.18u 1.406894 34.22u 1.406624 34.26u 1.406364
+ 34.3u 1.406114 34.34u 1.405875 34.38u 1.405644 34.42u 1.405423 34.46u 1.405210 34.5u 1.405006
+ 34.54u 1.404810 34.58u 1.404621 34.62u 1.404440 34.66u 1.404266 34.7u 1.404099 34.74u 1.403938
+ 34.78u 1.403783 34.82u 1.403635 34.86u 1.403493 34.9u 1.403356 34.94u 1.403224 34.98u 1.403098
+ 35.02u 1.402976 35.06u 1.402859 35.1u 1.402747 35.14u 1.402640 35.18u 1.402536 35.22u 1.402437
+ 35.26u 1.402341 35.3u 1.402249 35.34u 1.402161 35.38u 1.402076 35.42u 1.401995 35.46u 1.401917
+ 35.5u 1.401842 35.54u 1.401769 35.58u 1.401700 35.62u 1.401633 35.66u 1.401569 35.7u 1.401508
+ 35.74u 1.401449 35.78u 1.401392 35.82u 1.401337 35.86u 1.401285 35.9u 1.401234 35.94u 1.401186
+ 35.98u 1.401140 36.02u 1.401095 36.06u 1.401052 36.1u 1.401011 36.14u 1.400971 36.18u 1.400933
+ 36.22u 1.400896 36.26u 1.400861 36.3u 1.400827 36.34u 1.400795 36.38u 1.400764 36.42u 1.400734
+ 36.46u 1.400705 36.5u 1.400677 36.54u 1.400651 36.58u 1.400625 36.62u 1.400601 36.66u 1.400577
+ 36.7u 1.400555 36.74u 1.400533 36.78u 1.400512 36.82u 1.400492 36.86u 1.400473 36.9u 1.400454
+ 36.94u 1.400436 36.98u 1.400419 37.02u 1.400403 37.06u 1.400387 37.1u 1.400372 52u 1.40)
VRIPPLE vout clean sin(0 1m 10meg)
RLOAD vout 0 1meg

.tran 10n 53u 0 10n

.control
set num_threads=1
run

* set the windows and measure
let load_start = 10u
let unload_start = 31u
let step_end = 52u
.include ../../benches/step_response.ctl
.endc
.end
