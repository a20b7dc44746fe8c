* quantizer load on the second integrator
* Seven comparators load each output of OTA2 through their input filters (4 kOhm and
* 0.3 pF each), and their devices sit behind those filters. The AC benches of OTA1 take
* the filters alone, as one wide resistor and one capacitor a side, which spares the
* 154 comparator devices in every operating point and sweep.
xfilterp qp filterp 0 sky130_fd_pr__res_high_po w=7 l=10.7
xfiltern qn filtern 0 sky130_fd_pr__res_high_po w=7 l=10.7
xloadp filterp 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=84
xloadn filtern 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=84
