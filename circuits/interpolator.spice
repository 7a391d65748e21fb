* Interpolator

* Drive a ladder node rail to rail from the cell swing
.subckt ip_driver inp inn out vdd vss
XM1 mid inp vdd vdd sg13_lv_pmos w=1u l=0.13u ; on while inp is low, about 40 uA at lock
XM2 sw inn vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches XM1, pulls sw up when inp is high
XM3 mid mid vss vss sg13_lv_nmos w=0.3u l=0.13u ; mirror diode, small for gain
XM4 sw mid vss vss sg13_lv_nmos w=1u l=0.13u ; pulls sw down when inp is low, three times the diode
XM5 mid vdd vss vss sg13_lv_nmos w=0.15u l=1u ; bleeds the mirror so that it turns off within an edge
XM10 sw vdd vss vss sg13_lv_nmos w=0.15u l=3.5u ; holds sw low in power-down, when both inputs sit at vdd and nothing else drives it; long so that it takes little of XM2's current at fast transistors and cold, 3.5 um is the longest the drawn tile holds
XCW1 sw vss cparasitic c=0.3f ; wiring
XCW2 mid vss cparasitic c=0.3f ; wiring
XM6 swb sw vss vss sg13_lv_nmos w=0.5u l=0.13u ; drives XM8 and XM9, fan-out near five
XM7 swb sw vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
XCW3 swb vss cparasitic c=0.3f ; wiring
XM8 out swb vss vss sg13_lv_nmos w=1.5u l=0.13u ; edge near 80 ps into the ladder node
XM9 out swb vdd vdd sg13_lv_pmos w=3u l=0.13u ; twice the NMOS
.ends ip_driver

* Grade each segment from seven parallel units down to one. The conductance
* falls toward the next driven tap by the current that each interpolated node
* needs for its own load, which keeps the three nodes 10 ps apart.
.subckt ip_segment a b c d e vss
XR1 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR2 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR3 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR4 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR5 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR6 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR7 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR8 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR9 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR10 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR11 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR12 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR13 c d vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR14 c d vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR15 c d vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR16 d e vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
.ends ip_segment

.subckt interpolator
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd vss

* Drive every fourth tap
XD1 o1p o1n t0 vdd vss ip_driver
XD2 o2p o2n t4 vdd vss ip_driver
XD3 o3p o3n t8 vdd vss ip_driver
XD4 o4p o4n t12 vdd vss ip_driver
XD5 o5p o5n t16 vdd vss ip_driver
XD6 o6p o6n t20 vdd vss ip_driver
XD7 o7p o7n t24 vdd vss ip_driver
XD8 o8p o8n t28 vdd vss ip_driver
XD9 o9p o9n t32 vdd vss ip_driver
XD10 o10p o10n t36 vdd vss ip_driver
XD11 o11p o11n t40 vdd vss ip_driver
XD12 o12p o12n t44 vdd vss ip_driver
XD13 o13p o13n t48 vdd vss ip_driver
XD14 o14p o14n t52 vdd vss ip_driver
XD15 o15p o15n t56 vdd vss ip_driver
XD16 o16p o16n t60 vdd vss ip_driver

* Interpolate three taps between driven taps
XS1 t0 t1 t2 t3 t4 vss ip_segment
XS2 t4 t5 t6 t7 t8 vss ip_segment
XS3 t8 t9 t10 t11 t12 vss ip_segment
XS4 t12 t13 t14 t15 t16 vss ip_segment
XS5 t16 t17 t18 t19 t20 vss ip_segment
XS6 t20 t21 t22 t23 t24 vss ip_segment
XS7 t24 t25 t26 t27 t28 vss ip_segment
XS8 t28 t29 t30 t31 t32 vss ip_segment
XS9 t32 t33 t34 t35 t36 vss ip_segment
XS10 t36 t37 t38 t39 t40 vss ip_segment
XS11 t40 t41 t42 t43 t44 vss ip_segment
XS12 t44 t45 t46 t47 t48 vss ip_segment
XS13 t48 t49 t50 t51 t52 vss ip_segment
XS14 t52 t53 t54 t55 t56 vss ip_segment
XS15 t56 t57 t58 t59 t60 vss ip_segment
XS16 t60 t61 t62 t63 t0 vss ip_segment

* Estimate the tap wiring
XCW0 t0 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW1 t1 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW2 t2 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW3 t3 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW4 t4 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW5 t5 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW6 t6 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW7 t7 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW8 t8 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW9 t9 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW10 t10 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW11 t11 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW12 t12 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW13 t13 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW14 t14 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW15 t15 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW16 t16 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW17 t17 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW18 t18 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW19 t19 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW20 t20 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW21 t21 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW22 t22 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW23 t23 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW24 t24 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW25 t25 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW26 t26 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW27 t27 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW28 t28 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW29 t29 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW30 t30 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW31 t31 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW32 t32 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW33 t33 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW34 t34 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW35 t35 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW36 t36 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW37 t37 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW38 t38 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW39 t39 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW40 t40 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW41 t41 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW42 t42 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW43 t43 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW44 t44 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW45 t45 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW46 t46 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW47 t47 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW48 t48 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW49 t49 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW50 t50 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW51 t51 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW52 t52 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW53 t53 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW54 t54 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW55 t55 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW56 t56 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW57 t57 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW58 t58 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW59 t59 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW60 t60 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW61 t61 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW62 t62 vss cparasitic c=1.5f ; wiring to the tap buffer
XCW63 t63 vss cparasitic c=1.5f ; wiring to the tap buffer

.ends interpolator
