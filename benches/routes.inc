* ROUTES BETWEEN THE MACRO'S BLOCKS
* Estimated wire loads until the top level is drawn and extracted. Every bench that wires the macro
* places this list once, on its own names of the nets.
.subckt routes vint hg vs vlo vwin ibota ibbuf ibhg ibcmp cmp ramp_out ramp_hg avss
Cwvint vint avss 30f ; from the core's edge to the buffer
Cwhgdiv hg avss 20f ; divider to the second buffer, between avss shields
Cwvs vs avss 50f ; string to the OTA
Cwvlo vlo avss 50f ; string to the trim array
Cwvwin vwin avss 50f ; string to the comparator
Cwibota ibota avss 100f ; bias line to the OTA, across the macro
Cwibbuf ibbuf avss 100f ; bias line to the buffer
Cwibhg ibhg avss 100f ; bias line to the second buffer
Cwibcmp ibcmp avss 100f ; bias line to the comparator
Cwcmp cmp avss 20f ; comparator output to the logic
Cwout ramp_out avss 100f ; output route to the macro edge
Cwhg ramp_hg avss 100f ; output route to the macro edge
.ends routes
