* ----------------------------------------------------------------------------
* dac8_short_t8.spice : 4+4 network with the t8 path 20 % short
* ----------------------------------------------------------------------------
* Ideal switches (B sources that copy vref or vss) drive every 2R path, with
* R = 8 kOhm and 2R = 16 kOhm, as in the tool's network model. Path t8 is
* 12.8 kOhm, so out sees 15 unary conductances of g, one of 1.25 g, and the
* ladder as 2R behind VREF (l + 1/2) / 16, where l is the ladder code and m the
* unary level. In units of u = VREF / (16 * 16.25),
*
*   V(d) = l + 1/2 + 16 m + 4 [m >= 8],   LSB = (V(255) - V(0)) / 255 = 259/255
*
* so the endpoint error is -4 d / 255 below code 128 and 4 (255 - d) / 255 from
* code 128 up. At VREF 3.3 V the static deck must print
*
*   inl_lsb         508/259  = 1.961390   (codes 127 and 128)
*   dnl_lsb         1016/259 = 3.922780   (127 to 128, a step of 5 u)
*   dnl_pass        0 at dnl_limit 0.5
*   zero_error_lsb  1/130    = 0.0076923  (V(0) = 0.492308 ideal LSB)
*   full_scale_lsb  1/130    = 0.0076923  (V(255) = 255.507692 ideal LSB)
*   inl_mid_lsb     +508/259 = 1.961390
*
* and the rout deck 16 kOhm / 16.25 = 984.615 Ohm at every code.

.subckt gouldr_dac8 b0 b1 b2 b3 b4 b5 b6 b7 trim0 trim1 trim2 out vref vlogic vss

* bit and thermometer decode
bhalf  half  vss v = v(vlogic,vss) / 2
blevel level vss v = u(v(b4,half)) + 2 * u(v(b5,half)) + 4 * u(v(b6,half)) + 8 * u(v(b7,half))

* ladder paths
bs0    s0    vss v = v(vref,vss) * u(v(b0,half))
bs1    s1    vss v = v(vref,vss) * u(v(b1,half))
bs2    s2    vss v = v(vref,vss) * u(v(b2,half))
bs3    s3    vss v = v(vref,vss) * u(v(b3,half))
rp0    s0    n0    16k
rp1    s1    n1    16k
rp2    s2    n2    16k
rp3    s3    n3    16k

* termination and links
rup    vref  nt    16k
rdown  nt    vss   16k
rl0    nt    n0    8k
rl1    n0    n1    8k
rl2    n1    n2    8k
rl3    n2    n3    8k
rl4    n3    out   8k

* unary paths
bt1    t1    vss v = v(vref,vss) * u(v(level,vss) - 0.5)
bt2    t2    vss v = v(vref,vss) * u(v(level,vss) - 1.5)
bt3    t3    vss v = v(vref,vss) * u(v(level,vss) - 2.5)
bt4    t4    vss v = v(vref,vss) * u(v(level,vss) - 3.5)
bt5    t5    vss v = v(vref,vss) * u(v(level,vss) - 4.5)
bt6    t6    vss v = v(vref,vss) * u(v(level,vss) - 5.5)
bt7    t7    vss v = v(vref,vss) * u(v(level,vss) - 6.5)
bt8    t8    vss v = v(vref,vss) * u(v(level,vss) - 7.5)
bt9    t9    vss v = v(vref,vss) * u(v(level,vss) - 8.5)
bt10   t10   vss v = v(vref,vss) * u(v(level,vss) - 9.5)
bt11   t11   vss v = v(vref,vss) * u(v(level,vss) - 10.5)
bt12   t12   vss v = v(vref,vss) * u(v(level,vss) - 11.5)
bt13   t13   vss v = v(vref,vss) * u(v(level,vss) - 12.5)
bt14   t14   vss v = v(vref,vss) * u(v(level,vss) - 13.5)
bt15   t15   vss v = v(vref,vss) * u(v(level,vss) - 14.5)
ru1    t1    out   16k
ru2    t2    out   16k
ru3    t3    out   16k
ru4    t4    out   16k
ru5    t5    out   16k
ru6    t6    out   16k
ru7    t7    out   16k
ru8    t8    out   12.8k
ru9    t9    out   16k
ru10   t10   out   16k
ru11   t11   out   16k
ru12   t12   out   16k
ru13   t13   out   16k
ru14   t14   out   16k
ru15   t15   out   16k
.ends
