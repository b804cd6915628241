Small link
==========

The lane compared {{akesil:prbs7_bits@tt}} bits, one sample trimmed to {{ akesil:offset_trimmed@tt sample 2 }} mV,
and the drawn block is {{rx_afe:rx_afe.area_um2}} um2.

Results
-------

.. generated: results

Unmet rows
----------

.. generated: unmet
