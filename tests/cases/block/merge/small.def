VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN portage_merge_small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10120 21760 ) ;
ROW ROW_0 portage_tall 2760 5440 N DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 portage_tall 2760 10880 FS DO 10 BY 1 STEP 460 0 ;
ROW ROW_2 portage_tall 2760 16320 N DO 10 BY 1 STEP 460 0 ;
TRACKS X 230 DO 22 STEP 460 LAYER li1 ;
TRACKS Y 170 DO 64 STEP 340 LAYER li1 ;
TRACKS X 170 DO 30 STEP 340 LAYER met1 ;
TRACKS Y 170 DO 64 STEP 340 LAYER met1 ;
TRACKS X 230 DO 22 STEP 460 LAYER met2 ;
TRACKS Y 230 DO 47 STEP 460 LAYER met2 ;
VIAS 1 ;
    - via_480x480 + VIARULE M1M2_PR + CUTSIZE 150 150  + LAYERS met1 via met2  + CUTSPACING 170 170  + ENCLOSURE 165 85 85 165  + ROWCOL 1 1  ;
END VIAS
COMPONENTS 5 ;
    - TAP_0 portage_tap_1 + SOURCE DIST + FIXED ( 2760 5440 ) N ;
    - TAP_1 portage_tap_1 + SOURCE DIST + FIXED ( 2760 10880 ) FS ;
    - TAP_2 portage_tap_1 + SOURCE DIST + FIXED ( 2760 16320 ) N ;
    - u1 portage_inv_4 + PLACED ( 4140 5440 ) N ;
    - u2 portage_inv_4 + PLACED ( 4140 10880 ) FS ;
END COMPONENTS
PINS 3 ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -140 -1000 ) ( 140 1000 )
        + PLACED ( 4370 1000 ) N ;
END PINS
SPECIALNETS 2 ;
    - VGND ( * VNB ) ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 2760 5440 ) ( 7360 5440 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 2760 16320 ) ( 7360 16320 )
      NEW met2 480 + SHAPE STRIPE ( 6670 5440 ) ( 6670 16320 )
      NEW met1 0 + SHAPE STRIPE ( 6670 5440 ) via_480x480
      NEW met1 0 + SHAPE STRIPE ( 6670 16320 ) via_480x480 ;
    - VPWR ( * VPB ) ( * VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 2760 10880 ) ( 7360 10880 )
      NEW met1 480 + SHAPE FOLLOWPIN ( 2760 21760 ) ( 7360 21760 ) ;
END SPECIALNETS
NETS 2 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL
      + ROUTED met2 ( 4370 1000 ) ( 4370 7990 ) M1M2_PR
      NEW met1 ( 4370 7990 ) L1M1_PR_MR
      NEW met1 ( 4370 7990 ) RECT ( -145 -115 0 115 ) ;
    - y1 ( u1 Y ) ( u2 A ) + USE SIGNAL
      + ROUTED li1 ( 4830 8330 ) L1M1_PR_MR
      NEW met1 ( 4830 8330 ) M1M2_PR
      NEW met2 ( 4830 8330 ) ( 4830 13770 ) M1M2_PR
      NEW met1 ( 4830 13770 ) ( 4460 13770 ) L1M1_PR_MR ;
END NETS
END DESIGN
