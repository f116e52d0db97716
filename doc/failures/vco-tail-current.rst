VCO tail of 40 units starved itself (vco_core)
===============================================

With the tail at 40 bias units (2 mA nominal) the first single-point runs at tt drove the drains above vdd (1.26 V peak on outp, tank then still at 4.7 GHz), and the ``vco_tune`` circuit at tt on the final tank, with MT altered back to w=400u, gave 1.02 V differential peak, 0.19 V left on the tail and only 1.71 mA. The pair gates are coupled through cap_cmim, so nothing clips the swing at the rails and the amplitude follows the tail current until the tail itself runs out of headroom. The tail was cut to 30 units (MT w=300u ng=60). ``vco_tune`` at tt then gives 1.39 mA, 0.26 V on the tail and 0.89 V differential peak in band 0.
