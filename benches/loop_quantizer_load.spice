* quantizer load on the second integrator
* Seven comparators load each output of OTA2 through their input filters (12 kOhm and
* 0.1 pF each), and their devices sit behind those filters. The AC benches of OTA1 take
* the filters alone, as one wide resistor and one capacitor a side, which spares the
* 154 comparator devices in every operating point and sweep.
xfilterp qp filterp 0 sky130_fd_pr__res_high_po w=7 l=35.72
xfiltern qn filtern 0 sky130_fd_pr__res_high_po w=7 l=35.72
xloadp filterp 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=48.3
xloadn filtern 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=48.3
