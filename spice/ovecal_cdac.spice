* ovecal capacitor DAC

.subckt ovecal_cdac top_p top_n dummy_p dummy_n
+ bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11
+ bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 vref avdd vss
+ vinp vinn track track_b hold hold_b

* capacitor array of both sides
xarray top_p top_n dummy_p dummy_n
+ botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 botp11
+ botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 botn11 vss ovecal_cdac_array

* bottom-plate drivers, with each side's input switched onto bits 6 and 8 while tracking
xdriverp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11
+ botp0 botp1 botp2 botp3 botp4 botp5 botp6 botp7 botp8 botp9 botp10 botp11 vref avdd vss
+ vinp track track_b hold hold_b ovecal_cdac_driver
xdrivern bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11
+ botn0 botn1 botn2 botn3 botn4 botn5 botn6 botn7 botn8 botn9 botn10 botn11 vref avdd vss
+ vinn track track_b hold hold_b ovecal_cdac_driver

.ends ovecal_cdac
