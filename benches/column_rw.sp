* column_rw: every cell of column 0 written and read with both backgrounds at the controller's timing, on the
* column alone with its core drivers and loads; mismatch. Written by benches/make_column_rw.py: edit that, not this.
.param vdd=1.2
.include column_fixture.inc
vsup vddv 0 {vdd}
vctrl vddc 0 {vdd}
* 16 writes of 2 cycles then 16 reads of 3 for background 0, then again for background 1; cell (r, 0) holds r mod 2 xor background
vpreb preb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 25n 0 25.05n {vdd} 32.5n {vdd} 32.55n 0 35n 0 35.05n {vdd} 42.5n {vdd} 42.55n 0 45n 0 45.05n {vdd} 52.5n {vdd} 52.55n 0 55n 0 55.05n {vdd} 62.5n {vdd} 62.55n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 82.5n {vdd} 82.55n 0 85n 0 85.05n {vdd} 92.5n {vdd} 92.55n 0 95n 0 95.05n {vdd} 102.5n {vdd} 102.55n 0 105n 0 105.05n {vdd} 112.5n {vdd} 112.55n 0 115n 0 115.05n {vdd} 122.5n {vdd} 122.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 135n 0 135.05n {vdd} 142.5n {vdd} 142.55n 0 145n 0 145.05n {vdd} 152.5n {vdd} 152.55n 0 155n 0 155.05n {vdd} 162.5n {vdd} 162.55n 0 167.5n 0 167.55n {vdd} 177.5n {vdd} 177.55n 0 182.5n 0 182.55n {vdd} 192.5n {vdd} 192.55n 0 197.5n 0 197.55n {vdd} 207.5n {vdd} 207.55n 0 212.5n 0 212.55n {vdd} 222.5n {vdd} 222.55n 0 227.5n 0 227.55n {vdd} 237.5n {vdd} 237.55n 0 242.5n 0 242.55n {vdd} 252.5n {vdd} 252.55n 0 257.5n 0 257.55n {vdd} 267.5n {vdd} 267.55n 0 272.5n 0 272.55n {vdd} 282.5n {vdd} 282.55n 0 287.5n 0 287.55n {vdd} 297.5n {vdd} 297.55n 0 302.5n 0 302.55n {vdd} 312.5n {vdd} 312.55n 0 317.5n 0 317.55n {vdd} 327.5n {vdd} 327.55n 0 332.5n 0 332.55n {vdd} 342.5n {vdd} 342.55n 0 347.5n 0 347.55n {vdd} 357.5n {vdd} 357.55n 0 362.5n 0 362.55n {vdd} 372.5n {vdd} 372.55n 0 377.5n 0 377.55n {vdd} 387.5n {vdd} 387.55n 0 392.5n 0 392.55n {vdd} 402.5n {vdd} 402.55n 0 405n 0 405.05n {vdd} 412.5n {vdd} 412.55n 0 415n 0 415.05n {vdd} 422.5n {vdd} 422.55n 0 425n 0 425.05n {vdd} 432.5n {vdd} 432.55n 0 435n 0 435.05n {vdd} 442.5n {vdd} 442.55n 0 445n 0 445.05n {vdd} 452.5n {vdd} 452.55n 0 455n 0 455.05n {vdd} 462.5n {vdd} 462.55n 0 465n 0 465.05n {vdd} 472.5n {vdd} 472.55n 0 475n 0 475.05n {vdd} 482.5n {vdd} 482.55n 0 485n 0 485.05n {vdd} 492.5n {vdd} 492.55n 0 495n 0 495.05n {vdd} 502.5n {vdd} 502.55n 0 505n 0 505.05n {vdd} 512.5n {vdd} 512.55n 0 515n 0 515.05n {vdd} 522.5n {vdd} 522.55n 0 525n 0 525.05n {vdd} 532.5n {vdd} 532.55n 0 535n 0 535.05n {vdd} 542.5n {vdd} 542.55n 0 545n 0 545.05n {vdd} 552.5n {vdd} 552.55n 0 555n 0 555.05n {vdd} 562.5n {vdd} 562.55n 0 567.5n 0 567.55n {vdd} 577.5n {vdd} 577.55n 0 582.5n 0 582.55n {vdd} 592.5n {vdd} 592.55n 0 597.5n 0 597.55n {vdd} 607.5n {vdd} 607.55n 0 612.5n 0 612.55n {vdd} 622.5n {vdd} 622.55n 0 627.5n 0 627.55n {vdd} 637.5n {vdd} 637.55n 0 642.5n 0 642.55n {vdd} 652.5n {vdd} 652.55n 0 657.5n 0 657.55n {vdd} 667.5n {vdd} 667.55n 0 672.5n 0 672.55n {vdd} 682.5n {vdd} 682.55n 0 687.5n 0 687.55n {vdd} 697.5n {vdd} 697.55n 0 702.5n 0 702.55n {vdd} 712.5n {vdd} 712.55n 0 717.5n 0 717.55n {vdd} 727.5n {vdd} 727.55n 0 732.5n 0 732.55n {vdd} 742.5n {vdd} 742.55n 0 747.5n 0 747.55n {vdd} 757.5n {vdd} 757.55n 0 762.5n 0 762.55n {vdd} 772.5n {vdd} 772.55n 0 777.5n 0 777.55n {vdd} 787.5n {vdd} 787.55n 0 792.5n 0 792.55n {vdd} 802.5n {vdd} 802.55n 0)
veqb eqb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 25n 0 25.05n {vdd} 32.5n {vdd} 32.55n 0 35n 0 35.05n {vdd} 42.5n {vdd} 42.55n 0 45n 0 45.05n {vdd} 52.5n {vdd} 52.55n 0 55n 0 55.05n {vdd} 62.5n {vdd} 62.55n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 82.5n {vdd} 82.55n 0 85n 0 85.05n {vdd} 92.5n {vdd} 92.55n 0 95n 0 95.05n {vdd} 102.5n {vdd} 102.55n 0 105n 0 105.05n {vdd} 112.5n {vdd} 112.55n 0 115n 0 115.05n {vdd} 122.5n {vdd} 122.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 135n 0 135.05n {vdd} 142.5n {vdd} 142.55n 0 145n 0 145.05n {vdd} 152.5n {vdd} 152.55n 0 155n 0 155.05n {vdd} 162.5n {vdd} 162.55n 0 167.5n 0 167.55n {vdd} 177.5n {vdd} 177.55n 0 182.5n 0 182.55n {vdd} 192.5n {vdd} 192.55n 0 197.5n 0 197.55n {vdd} 207.5n {vdd} 207.55n 0 212.5n 0 212.55n {vdd} 222.5n {vdd} 222.55n 0 227.5n 0 227.55n {vdd} 237.5n {vdd} 237.55n 0 242.5n 0 242.55n {vdd} 252.5n {vdd} 252.55n 0 257.5n 0 257.55n {vdd} 267.5n {vdd} 267.55n 0 272.5n 0 272.55n {vdd} 282.5n {vdd} 282.55n 0 287.5n 0 287.55n {vdd} 297.5n {vdd} 297.55n 0 302.5n 0 302.55n {vdd} 312.5n {vdd} 312.55n 0 317.5n 0 317.55n {vdd} 327.5n {vdd} 327.55n 0 332.5n 0 332.55n {vdd} 342.5n {vdd} 342.55n 0 347.5n 0 347.55n {vdd} 357.5n {vdd} 357.55n 0 362.5n 0 362.55n {vdd} 372.5n {vdd} 372.55n 0 377.5n 0 377.55n {vdd} 387.5n {vdd} 387.55n 0 392.5n 0 392.55n {vdd} 402.5n {vdd} 402.55n 0 405n 0 405.05n {vdd} 412.5n {vdd} 412.55n 0 415n 0 415.05n {vdd} 422.5n {vdd} 422.55n 0 425n 0 425.05n {vdd} 432.5n {vdd} 432.55n 0 435n 0 435.05n {vdd} 442.5n {vdd} 442.55n 0 445n 0 445.05n {vdd} 452.5n {vdd} 452.55n 0 455n 0 455.05n {vdd} 462.5n {vdd} 462.55n 0 465n 0 465.05n {vdd} 472.5n {vdd} 472.55n 0 475n 0 475.05n {vdd} 482.5n {vdd} 482.55n 0 485n 0 485.05n {vdd} 492.5n {vdd} 492.55n 0 495n 0 495.05n {vdd} 502.5n {vdd} 502.55n 0 505n 0 505.05n {vdd} 512.5n {vdd} 512.55n 0 515n 0 515.05n {vdd} 522.5n {vdd} 522.55n 0 525n 0 525.05n {vdd} 532.5n {vdd} 532.55n 0 535n 0 535.05n {vdd} 542.5n {vdd} 542.55n 0 545n 0 545.05n {vdd} 552.5n {vdd} 552.55n 0 555n 0 555.05n {vdd} 562.5n {vdd} 562.55n 0 567.5n 0 567.55n {vdd} 577.5n {vdd} 577.55n 0 582.5n 0 582.55n {vdd} 592.5n {vdd} 592.55n 0 597.5n 0 597.55n {vdd} 607.5n {vdd} 607.55n 0 612.5n 0 612.55n {vdd} 622.5n {vdd} 622.55n 0 627.5n 0 627.55n {vdd} 637.5n {vdd} 637.55n 0 642.5n 0 642.55n {vdd} 652.5n {vdd} 652.55n 0 657.5n 0 657.55n {vdd} 667.5n {vdd} 667.55n 0 672.5n 0 672.55n {vdd} 682.5n {vdd} 682.55n 0 687.5n 0 687.55n {vdd} 697.5n {vdd} 697.55n 0 702.5n 0 702.55n {vdd} 712.5n {vdd} 712.55n 0 717.5n 0 717.55n {vdd} 727.5n {vdd} 727.55n 0 732.5n 0 732.55n {vdd} 742.5n {vdd} 742.55n 0 747.5n 0 747.55n {vdd} 757.5n {vdd} 757.55n 0 762.5n 0 762.55n {vdd} 772.5n {vdd} 772.55n 0 777.5n 0 777.55n {vdd} 787.5n {vdd} 787.55n 0 792.5n 0 792.55n {vdd} 802.5n {vdd} 802.55n 0)
vwen wen_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 25n 0 25.05n {vdd} 32.5n {vdd} 32.55n 0 35n 0 35.05n {vdd} 42.5n {vdd} 42.55n 0 45n 0 45.05n {vdd} 52.5n {vdd} 52.55n 0 55n 0 55.05n {vdd} 62.5n {vdd} 62.55n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 82.5n {vdd} 82.55n 0 85n 0 85.05n {vdd} 92.5n {vdd} 92.55n 0 95n 0 95.05n {vdd} 102.5n {vdd} 102.55n 0 105n 0 105.05n {vdd} 112.5n {vdd} 112.55n 0 115n 0 115.05n {vdd} 122.5n {vdd} 122.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 135n 0 135.05n {vdd} 142.5n {vdd} 142.55n 0 145n 0 145.05n {vdd} 152.5n {vdd} 152.55n 0 155n 0 155.05n {vdd} 162.5n {vdd} 162.55n 0 405n 0 405.05n {vdd} 412.5n {vdd} 412.55n 0 415n 0 415.05n {vdd} 422.5n {vdd} 422.55n 0 425n 0 425.05n {vdd} 432.5n {vdd} 432.55n 0 435n 0 435.05n {vdd} 442.5n {vdd} 442.55n 0 445n 0 445.05n {vdd} 452.5n {vdd} 452.55n 0 455n 0 455.05n {vdd} 462.5n {vdd} 462.55n 0 465n 0 465.05n {vdd} 472.5n {vdd} 472.55n 0 475n 0 475.05n {vdd} 482.5n {vdd} 482.55n 0 485n 0 485.05n {vdd} 492.5n {vdd} 492.55n 0 495n 0 495.05n {vdd} 502.5n {vdd} 502.55n 0 505n 0 505.05n {vdd} 512.5n {vdd} 512.55n 0 515n 0 515.05n {vdd} 522.5n {vdd} 522.55n 0 525n 0 525.05n {vdd} 532.5n {vdd} 532.55n 0 535n 0 535.05n {vdd} 542.5n {vdd} 542.55n 0 545n 0 545.05n {vdd} 552.5n {vdd} 552.55n 0 555n 0 555.05n {vdd} 562.5n {vdd} 562.55n 0)
vwd wd_src 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0 75n 0 75.05n {vdd} 85n {vdd} 85.05n 0 95n 0 95.05n {vdd} 105n {vdd} 105.05n 0 115n 0 115.05n {vdd} 125n {vdd} 125.05n 0 135n 0 135.05n {vdd} 145n {vdd} 145.05n 0 155n 0 155.05n {vdd} 165n {vdd} 165.05n 0 180n 0 180.05n {vdd} 195n {vdd} 195.05n 0 210n 0 210.05n {vdd} 225n {vdd} 225.05n 0 240n 0 240.05n {vdd} 255n {vdd} 255.05n 0 270n 0 270.05n {vdd} 285n {vdd} 285.05n 0 300n 0 300.05n {vdd} 315n {vdd} 315.05n 0 330n 0 330.05n {vdd} 345n {vdd} 345.05n 0 360n 0 360.05n {vdd} 375n {vdd} 375.05n 0 390n 0 390.05n {vdd} 415n {vdd} 415.05n 0 425n 0 425.05n {vdd} 435n {vdd} 435.05n 0 445n 0 445.05n {vdd} 455n {vdd} 455.05n 0 465n 0 465.05n {vdd} 475n {vdd} 475.05n 0 485n 0 485.05n {vdd} 495n {vdd} 495.05n 0 505n 0 505.05n {vdd} 515n {vdd} 515.05n 0 525n 0 525.05n {vdd} 535n {vdd} 535.05n 0 545n 0 545.05n {vdd} 555n {vdd} 555.05n 0 565n 0 565.05n {vdd} 580n {vdd} 580.05n 0 595n 0 595.05n {vdd} 610n {vdd} 610.05n 0 625n 0 625.05n {vdd} 640n {vdd} 640.05n 0 655n 0 655.05n {vdd} 670n {vdd} 670.05n 0 685n 0 685.05n {vdd} 700n {vdd} 700.05n 0 715n 0 715.05n {vdd} 730n {vdd} 730.05n 0 745n 0 745.05n {vdd} 760n {vdd} 760.05n 0 775n 0 775.05n {vdd} 790n {vdd} 790.05n 0)
vsaen saen_src 0 pwl(0 0 172.5n 0 172.55n {vdd} 177.5n {vdd} 177.55n 0 187.5n 0 187.55n {vdd} 192.5n {vdd} 192.55n 0 202.5n 0 202.55n {vdd} 207.5n {vdd} 207.55n 0 217.5n 0 217.55n {vdd} 222.5n {vdd} 222.55n 0 232.5n 0 232.55n {vdd} 237.5n {vdd} 237.55n 0 247.5n 0 247.55n {vdd} 252.5n {vdd} 252.55n 0 262.5n 0 262.55n {vdd} 267.5n {vdd} 267.55n 0 277.5n 0 277.55n {vdd} 282.5n {vdd} 282.55n 0 292.5n 0 292.55n {vdd} 297.5n {vdd} 297.55n 0 307.5n 0 307.55n {vdd} 312.5n {vdd} 312.55n 0 322.5n 0 322.55n {vdd} 327.5n {vdd} 327.55n 0 337.5n 0 337.55n {vdd} 342.5n {vdd} 342.55n 0 352.5n 0 352.55n {vdd} 357.5n {vdd} 357.55n 0 367.5n 0 367.55n {vdd} 372.5n {vdd} 372.55n 0 382.5n 0 382.55n {vdd} 387.5n {vdd} 387.55n 0 397.5n 0 397.55n {vdd} 402.5n {vdd} 402.55n 0 572.5n 0 572.55n {vdd} 577.5n {vdd} 577.55n 0 587.5n 0 587.55n {vdd} 592.5n {vdd} 592.55n 0 602.5n 0 602.55n {vdd} 607.5n {vdd} 607.55n 0 617.5n 0 617.55n {vdd} 622.5n {vdd} 622.55n 0 632.5n 0 632.55n {vdd} 637.5n {vdd} 637.55n 0 647.5n 0 647.55n {vdd} 652.5n {vdd} 652.55n 0 662.5n 0 662.55n {vdd} 667.5n {vdd} 667.55n 0 677.5n 0 677.55n {vdd} 682.5n {vdd} 682.55n 0 692.5n 0 692.55n {vdd} 697.5n {vdd} 697.55n 0 707.5n 0 707.55n {vdd} 712.5n {vdd} 712.55n 0 722.5n 0 722.55n {vdd} 727.5n {vdd} 727.55n 0 737.5n 0 737.55n {vdd} 742.5n {vdd} 742.55n 0 752.5n 0 752.55n {vdd} 757.5n {vdd} 757.55n 0 767.5n 0 767.55n {vdd} 772.5n {vdd} 772.55n 0 782.5n 0 782.55n {vdd} 787.5n {vdd} 787.55n 0 797.5n 0 797.55n {vdd} 802.5n {vdd} 802.55n 0)
vwl_0 wl_0_src 0 pwl(0 0 7.73n 0 7.78n {vdd} 10.23n {vdd} 10.28n 0 170.23n 0 170.28n {vdd} 175.23n {vdd} 175.28n 0 407.73n 0 407.78n {vdd} 410.23n {vdd} 410.28n 0 570.23n 0 570.28n {vdd} 575.23n {vdd} 575.28n 0)
vwl_1 wl_1_src 0 pwl(0 0 17.73n 0 17.78n {vdd} 20.23n {vdd} 20.28n 0 185.23n 0 185.28n {vdd} 190.23n {vdd} 190.28n 0 417.73n 0 417.78n {vdd} 420.23n {vdd} 420.28n 0 585.23n 0 585.28n {vdd} 590.23n {vdd} 590.28n 0)
vwl_2 wl_2_src 0 pwl(0 0 27.73n 0 27.78n {vdd} 30.23n {vdd} 30.28n 0 200.23n 0 200.28n {vdd} 205.23n {vdd} 205.28n 0 427.73n 0 427.78n {vdd} 430.23n {vdd} 430.28n 0 600.23n 0 600.28n {vdd} 605.23n {vdd} 605.28n 0)
vwl_3 wl_3_src 0 pwl(0 0 37.73n 0 37.78n {vdd} 40.23n {vdd} 40.28n 0 215.23n 0 215.28n {vdd} 220.23n {vdd} 220.28n 0 437.73n 0 437.78n {vdd} 440.23n {vdd} 440.28n 0 615.23n 0 615.28n {vdd} 620.23n {vdd} 620.28n 0)
vwl_4 wl_4_src 0 pwl(0 0 47.73n 0 47.78n {vdd} 50.23n {vdd} 50.28n 0 230.23n 0 230.28n {vdd} 235.23n {vdd} 235.28n 0 447.73n 0 447.78n {vdd} 450.23n {vdd} 450.28n 0 630.23n 0 630.28n {vdd} 635.23n {vdd} 635.28n 0)
vwl_5 wl_5_src 0 pwl(0 0 57.73n 0 57.78n {vdd} 60.23n {vdd} 60.28n 0 245.23n 0 245.28n {vdd} 250.23n {vdd} 250.28n 0 457.73n 0 457.78n {vdd} 460.23n {vdd} 460.28n 0 645.23n 0 645.28n {vdd} 650.23n {vdd} 650.28n 0)
vwl_6 wl_6_src 0 pwl(0 0 67.73n 0 67.78n {vdd} 70.23n {vdd} 70.28n 0 260.23n 0 260.28n {vdd} 265.23n {vdd} 265.28n 0 467.73n 0 467.78n {vdd} 470.23n {vdd} 470.28n 0 660.23n 0 660.28n {vdd} 665.23n {vdd} 665.28n 0)
vwl_7 wl_7_src 0 pwl(0 0 77.73n 0 77.78n {vdd} 80.23n {vdd} 80.28n 0 275.23n 0 275.28n {vdd} 280.23n {vdd} 280.28n 0 477.73n 0 477.78n {vdd} 480.23n {vdd} 480.28n 0 675.23n 0 675.28n {vdd} 680.23n {vdd} 680.28n 0)
vwl_8 wl_8_src 0 pwl(0 0 87.73n 0 87.78n {vdd} 90.23n {vdd} 90.28n 0 290.23n 0 290.28n {vdd} 295.23n {vdd} 295.28n 0 487.73n 0 487.78n {vdd} 490.23n {vdd} 490.28n 0 690.23n 0 690.28n {vdd} 695.23n {vdd} 695.28n 0)
vwl_9 wl_9_src 0 pwl(0 0 97.73n 0 97.78n {vdd} 100.23n {vdd} 100.28n 0 305.23n 0 305.28n {vdd} 310.23n {vdd} 310.28n 0 497.73n 0 497.78n {vdd} 500.23n {vdd} 500.28n 0 705.23n 0 705.28n {vdd} 710.23n {vdd} 710.28n 0)
vwl_10 wl_10_src 0 pwl(0 0 107.73n 0 107.78n {vdd} 110.23n {vdd} 110.28n 0 320.23n 0 320.28n {vdd} 325.23n {vdd} 325.28n 0 507.73n 0 507.78n {vdd} 510.23n {vdd} 510.28n 0 720.23n 0 720.28n {vdd} 725.23n {vdd} 725.28n 0)
vwl_11 wl_11_src 0 pwl(0 0 117.73n 0 117.78n {vdd} 120.23n {vdd} 120.28n 0 335.23n 0 335.28n {vdd} 340.23n {vdd} 340.28n 0 517.73n 0 517.78n {vdd} 520.23n {vdd} 520.28n 0 735.23n 0 735.28n {vdd} 740.23n {vdd} 740.28n 0)
vwl_12 wl_12_src 0 pwl(0 0 127.73n 0 127.78n {vdd} 130.23n {vdd} 130.28n 0 350.23n 0 350.28n {vdd} 355.23n {vdd} 355.28n 0 527.73n 0 527.78n {vdd} 530.23n {vdd} 530.28n 0 750.23n 0 750.28n {vdd} 755.23n {vdd} 755.28n 0)
vwl_13 wl_13_src 0 pwl(0 0 137.73n 0 137.78n {vdd} 140.23n {vdd} 140.28n 0 365.23n 0 365.28n {vdd} 370.23n {vdd} 370.28n 0 537.73n 0 537.78n {vdd} 540.23n {vdd} 540.28n 0 765.23n 0 765.28n {vdd} 770.23n {vdd} 770.28n 0)
vwl_14 wl_14_src 0 pwl(0 0 147.73n 0 147.78n {vdd} 150.23n {vdd} 150.28n 0 380.23n 0 380.28n {vdd} 385.23n {vdd} 385.28n 0 547.73n 0 547.78n {vdd} 550.23n {vdd} 550.28n 0 780.23n 0 780.28n {vdd} 785.23n {vdd} 785.28n 0)
vwl_15 wl_15_src 0 pwl(0 0 157.73n 0 157.78n {vdd} 160.23n {vdd} 160.28n 0 395.23n 0 395.28n {vdd} 400.23n {vdd} 400.28n 0 557.73n 0 557.78n {vdd} 560.23n {vdd} 560.28n 0 795.23n 0 795.28n {vdd} 800.23n {vdd} 800.28n 0)
* every cell starts opposite to its first write, so that write flips it
.ic v(xcol.xc0.q)={vdd} v(xcol.xc0.qb)=0
.ic v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdd}
.ic v(xcol.xc2.q)={vdd} v(xcol.xc2.qb)=0
.ic v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdd}
.ic v(xcol.xc4.q)={vdd} v(xcol.xc4.qb)=0
.ic v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdd}
.ic v(xcol.xc6.q)={vdd} v(xcol.xc6.qb)=0
.ic v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdd}
.ic v(xcol.xc8.q)={vdd} v(xcol.xc8.qb)=0
.ic v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdd}
.ic v(xcol.xc10.q)={vdd} v(xcol.xc10.qb)=0
.ic v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdd}
.ic v(xcol.xc12.q)={vdd} v(xcol.xc12.qb)=0
.ic v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdd}
.ic v(xcol.xc14.q)={vdd} v(xcol.xc14.qb)=0
.ic v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdd}
.ic v(xcol.xsa.q)=0 v(xcol.xsa.q_n)={vdd}
.control
save v(xcol.xc0.q) v(xcol.xc0.qb) v(xcol.xc1.q) v(xcol.xc1.qb) v(xcol.xc2.q) v(xcol.xc2.qb) v(xcol.xc3.q) v(xcol.xc3.qb) v(xcol.xc4.q) v(xcol.xc4.qb) v(xcol.xc5.q) v(xcol.xc5.qb) v(xcol.xc6.q) v(xcol.xc6.qb) v(xcol.xc7.q) v(xcol.xc7.qb) v(xcol.xc8.q) v(xcol.xc8.qb) v(xcol.xc9.q) v(xcol.xc9.qb) v(xcol.xc10.q) v(xcol.xc10.qb) v(xcol.xc11.q) v(xcol.xc11.qb) v(xcol.xc12.q) v(xcol.xc12.qb) v(xcol.xc13.q) v(xcol.xc13.qb) v(xcol.xc14.q) v(xcol.xc14.qb) v(xcol.xc15.q) v(xcol.xc15.qb) v(wl_0) v(wl_1) v(wl_2) v(wl_3) v(wl_4) v(wl_5) v(wl_6) v(wl_7) v(wl_8) v(wl_9) v(wl_10) v(wl_11) v(wl_12) v(wl_13) v(wl_14) v(wl_15) v(xcol.bl) v(xcol.blb) v(saen) v(sa_out) v(vddv)
tran 100p 806n 0 100p
let half = v(vddv)[0] / 2
meas tran vdd_v find v(vddv) at=1n
meas tran w_b0_r0_rise when v(wl_0)=$&half rise=1 from=5n to=15n
meas tran w_b0_r0_fall when v(wl_0)=$&half fall=1 from=5n to=15n
meas tran w_b0_r0_flip when v(xcol.xc0.q)=v(xcol.xc0.qb) cross=1 from=5n to=15n
meas tran w_b0_r1_rise when v(wl_1)=$&half rise=1 from=15n to=25n
meas tran w_b0_r1_fall when v(wl_1)=$&half fall=1 from=15n to=25n
meas tran w_b0_r1_flip when v(xcol.xc1.q)=v(xcol.xc1.qb) cross=1 from=15n to=25n
meas tran w_b0_r2_rise when v(wl_2)=$&half rise=1 from=25n to=35n
meas tran w_b0_r2_fall when v(wl_2)=$&half fall=1 from=25n to=35n
meas tran w_b0_r2_flip when v(xcol.xc2.q)=v(xcol.xc2.qb) cross=1 from=25n to=35n
meas tran w_b0_r3_rise when v(wl_3)=$&half rise=1 from=35n to=45n
meas tran w_b0_r3_fall when v(wl_3)=$&half fall=1 from=35n to=45n
meas tran w_b0_r3_flip when v(xcol.xc3.q)=v(xcol.xc3.qb) cross=1 from=35n to=45n
meas tran w_b0_r4_rise when v(wl_4)=$&half rise=1 from=45n to=55n
meas tran w_b0_r4_fall when v(wl_4)=$&half fall=1 from=45n to=55n
meas tran w_b0_r4_flip when v(xcol.xc4.q)=v(xcol.xc4.qb) cross=1 from=45n to=55n
meas tran w_b0_r5_rise when v(wl_5)=$&half rise=1 from=55n to=65n
meas tran w_b0_r5_fall when v(wl_5)=$&half fall=1 from=55n to=65n
meas tran w_b0_r5_flip when v(xcol.xc5.q)=v(xcol.xc5.qb) cross=1 from=55n to=65n
meas tran w_b0_r6_rise when v(wl_6)=$&half rise=1 from=65n to=75n
meas tran w_b0_r6_fall when v(wl_6)=$&half fall=1 from=65n to=75n
meas tran w_b0_r6_flip when v(xcol.xc6.q)=v(xcol.xc6.qb) cross=1 from=65n to=75n
meas tran w_b0_r7_rise when v(wl_7)=$&half rise=1 from=75n to=85n
meas tran w_b0_r7_fall when v(wl_7)=$&half fall=1 from=75n to=85n
meas tran w_b0_r7_flip when v(xcol.xc7.q)=v(xcol.xc7.qb) cross=1 from=75n to=85n
meas tran w_b0_r8_rise when v(wl_8)=$&half rise=1 from=85n to=95n
meas tran w_b0_r8_fall when v(wl_8)=$&half fall=1 from=85n to=95n
meas tran w_b0_r8_flip when v(xcol.xc8.q)=v(xcol.xc8.qb) cross=1 from=85n to=95n
meas tran w_b0_r9_rise when v(wl_9)=$&half rise=1 from=95n to=105n
meas tran w_b0_r9_fall when v(wl_9)=$&half fall=1 from=95n to=105n
meas tran w_b0_r9_flip when v(xcol.xc9.q)=v(xcol.xc9.qb) cross=1 from=95n to=105n
meas tran w_b0_r10_rise when v(wl_10)=$&half rise=1 from=105n to=115n
meas tran w_b0_r10_fall when v(wl_10)=$&half fall=1 from=105n to=115n
meas tran w_b0_r10_flip when v(xcol.xc10.q)=v(xcol.xc10.qb) cross=1 from=105n to=115n
meas tran w_b0_r11_rise when v(wl_11)=$&half rise=1 from=115n to=125n
meas tran w_b0_r11_fall when v(wl_11)=$&half fall=1 from=115n to=125n
meas tran w_b0_r11_flip when v(xcol.xc11.q)=v(xcol.xc11.qb) cross=1 from=115n to=125n
meas tran w_b0_r12_rise when v(wl_12)=$&half rise=1 from=125n to=135n
meas tran w_b0_r12_fall when v(wl_12)=$&half fall=1 from=125n to=135n
meas tran w_b0_r12_flip when v(xcol.xc12.q)=v(xcol.xc12.qb) cross=1 from=125n to=135n
meas tran w_b0_r13_rise when v(wl_13)=$&half rise=1 from=135n to=145n
meas tran w_b0_r13_fall when v(wl_13)=$&half fall=1 from=135n to=145n
meas tran w_b0_r13_flip when v(xcol.xc13.q)=v(xcol.xc13.qb) cross=1 from=135n to=145n
meas tran w_b0_r14_rise when v(wl_14)=$&half rise=1 from=145n to=155n
meas tran w_b0_r14_fall when v(wl_14)=$&half fall=1 from=145n to=155n
meas tran w_b0_r14_flip when v(xcol.xc14.q)=v(xcol.xc14.qb) cross=1 from=145n to=155n
meas tran w_b0_r15_rise when v(wl_15)=$&half rise=1 from=155n to=165n
meas tran w_b0_r15_fall when v(wl_15)=$&half fall=1 from=155n to=165n
meas tran w_b0_r15_flip when v(xcol.xc15.q)=v(xcol.xc15.qb) cross=1 from=155n to=165n
meas tran r_b0_r0_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=165n to=180n
meas tran r_b0_r0_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=165n to=180n
meas tran r_b0_r0_out find v(sa_out) at=180n
meas tran r_b0_r1_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=180n to=195n
meas tran r_b0_r1_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=180n to=195n
meas tran r_b0_r1_out find v(sa_out) at=195n
meas tran r_b0_r2_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=195n to=210n
meas tran r_b0_r2_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=195n to=210n
meas tran r_b0_r2_out find v(sa_out) at=210n
meas tran r_b0_r3_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=210n to=225n
meas tran r_b0_r3_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=210n to=225n
meas tran r_b0_r3_out find v(sa_out) at=225n
meas tran r_b0_r4_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=225n to=240n
meas tran r_b0_r4_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=225n to=240n
meas tran r_b0_r4_out find v(sa_out) at=240n
meas tran r_b0_r5_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=240n to=255n
meas tran r_b0_r5_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=240n to=255n
meas tran r_b0_r5_out find v(sa_out) at=255n
meas tran r_b0_r6_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=255n to=270n
meas tran r_b0_r6_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=255n to=270n
meas tran r_b0_r6_out find v(sa_out) at=270n
meas tran r_b0_r7_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=270n to=285n
meas tran r_b0_r7_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=270n to=285n
meas tran r_b0_r7_out find v(sa_out) at=285n
meas tran r_b0_r8_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=285n to=300n
meas tran r_b0_r8_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=285n to=300n
meas tran r_b0_r8_out find v(sa_out) at=300n
meas tran r_b0_r9_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=300n to=315n
meas tran r_b0_r9_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=300n to=315n
meas tran r_b0_r9_out find v(sa_out) at=315n
meas tran r_b0_r10_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=315n to=330n
meas tran r_b0_r10_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=315n to=330n
meas tran r_b0_r10_out find v(sa_out) at=330n
meas tran r_b0_r11_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=330n to=345n
meas tran r_b0_r11_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=330n to=345n
meas tran r_b0_r11_out find v(sa_out) at=345n
meas tran r_b0_r12_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=345n to=360n
meas tran r_b0_r12_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=345n to=360n
meas tran r_b0_r12_out find v(sa_out) at=360n
meas tran r_b0_r13_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=360n to=375n
meas tran r_b0_r13_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=360n to=375n
meas tran r_b0_r13_out find v(sa_out) at=375n
meas tran r_b0_r14_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=375n to=390n
meas tran r_b0_r14_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=375n to=390n
meas tran r_b0_r14_out find v(sa_out) at=390n
meas tran r_b0_r15_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=390n to=405n
meas tran r_b0_r15_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=390n to=405n
meas tran r_b0_r15_out find v(sa_out) at=405n
meas tran w_b1_r0_rise when v(wl_0)=$&half rise=1 from=405n to=415n
meas tran w_b1_r0_fall when v(wl_0)=$&half fall=1 from=405n to=415n
meas tran w_b1_r0_flip when v(xcol.xc0.q)=v(xcol.xc0.qb) cross=1 from=405n to=415n
meas tran w_b1_r1_rise when v(wl_1)=$&half rise=1 from=415n to=425n
meas tran w_b1_r1_fall when v(wl_1)=$&half fall=1 from=415n to=425n
meas tran w_b1_r1_flip when v(xcol.xc1.q)=v(xcol.xc1.qb) cross=1 from=415n to=425n
meas tran w_b1_r2_rise when v(wl_2)=$&half rise=1 from=425n to=435n
meas tran w_b1_r2_fall when v(wl_2)=$&half fall=1 from=425n to=435n
meas tran w_b1_r2_flip when v(xcol.xc2.q)=v(xcol.xc2.qb) cross=1 from=425n to=435n
meas tran w_b1_r3_rise when v(wl_3)=$&half rise=1 from=435n to=445n
meas tran w_b1_r3_fall when v(wl_3)=$&half fall=1 from=435n to=445n
meas tran w_b1_r3_flip when v(xcol.xc3.q)=v(xcol.xc3.qb) cross=1 from=435n to=445n
meas tran w_b1_r4_rise when v(wl_4)=$&half rise=1 from=445n to=455n
meas tran w_b1_r4_fall when v(wl_4)=$&half fall=1 from=445n to=455n
meas tran w_b1_r4_flip when v(xcol.xc4.q)=v(xcol.xc4.qb) cross=1 from=445n to=455n
meas tran w_b1_r5_rise when v(wl_5)=$&half rise=1 from=455n to=465n
meas tran w_b1_r5_fall when v(wl_5)=$&half fall=1 from=455n to=465n
meas tran w_b1_r5_flip when v(xcol.xc5.q)=v(xcol.xc5.qb) cross=1 from=455n to=465n
meas tran w_b1_r6_rise when v(wl_6)=$&half rise=1 from=465n to=475n
meas tran w_b1_r6_fall when v(wl_6)=$&half fall=1 from=465n to=475n
meas tran w_b1_r6_flip when v(xcol.xc6.q)=v(xcol.xc6.qb) cross=1 from=465n to=475n
meas tran w_b1_r7_rise when v(wl_7)=$&half rise=1 from=475n to=485n
meas tran w_b1_r7_fall when v(wl_7)=$&half fall=1 from=475n to=485n
meas tran w_b1_r7_flip when v(xcol.xc7.q)=v(xcol.xc7.qb) cross=1 from=475n to=485n
meas tran w_b1_r8_rise when v(wl_8)=$&half rise=1 from=485n to=495n
meas tran w_b1_r8_fall when v(wl_8)=$&half fall=1 from=485n to=495n
meas tran w_b1_r8_flip when v(xcol.xc8.q)=v(xcol.xc8.qb) cross=1 from=485n to=495n
meas tran w_b1_r9_rise when v(wl_9)=$&half rise=1 from=495n to=505n
meas tran w_b1_r9_fall when v(wl_9)=$&half fall=1 from=495n to=505n
meas tran w_b1_r9_flip when v(xcol.xc9.q)=v(xcol.xc9.qb) cross=1 from=495n to=505n
meas tran w_b1_r10_rise when v(wl_10)=$&half rise=1 from=505n to=515n
meas tran w_b1_r10_fall when v(wl_10)=$&half fall=1 from=505n to=515n
meas tran w_b1_r10_flip when v(xcol.xc10.q)=v(xcol.xc10.qb) cross=1 from=505n to=515n
meas tran w_b1_r11_rise when v(wl_11)=$&half rise=1 from=515n to=525n
meas tran w_b1_r11_fall when v(wl_11)=$&half fall=1 from=515n to=525n
meas tran w_b1_r11_flip when v(xcol.xc11.q)=v(xcol.xc11.qb) cross=1 from=515n to=525n
meas tran w_b1_r12_rise when v(wl_12)=$&half rise=1 from=525n to=535n
meas tran w_b1_r12_fall when v(wl_12)=$&half fall=1 from=525n to=535n
meas tran w_b1_r12_flip when v(xcol.xc12.q)=v(xcol.xc12.qb) cross=1 from=525n to=535n
meas tran w_b1_r13_rise when v(wl_13)=$&half rise=1 from=535n to=545n
meas tran w_b1_r13_fall when v(wl_13)=$&half fall=1 from=535n to=545n
meas tran w_b1_r13_flip when v(xcol.xc13.q)=v(xcol.xc13.qb) cross=1 from=535n to=545n
meas tran w_b1_r14_rise when v(wl_14)=$&half rise=1 from=545n to=555n
meas tran w_b1_r14_fall when v(wl_14)=$&half fall=1 from=545n to=555n
meas tran w_b1_r14_flip when v(xcol.xc14.q)=v(xcol.xc14.qb) cross=1 from=545n to=555n
meas tran w_b1_r15_rise when v(wl_15)=$&half rise=1 from=555n to=565n
meas tran w_b1_r15_fall when v(wl_15)=$&half fall=1 from=555n to=565n
meas tran w_b1_r15_flip when v(xcol.xc15.q)=v(xcol.xc15.qb) cross=1 from=555n to=565n
meas tran r_b1_r0_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=565n to=580n
meas tran r_b1_r0_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=565n to=580n
meas tran r_b1_r0_out find v(sa_out) at=580n
meas tran r_b1_r1_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=580n to=595n
meas tran r_b1_r1_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=580n to=595n
meas tran r_b1_r1_out find v(sa_out) at=595n
meas tran r_b1_r2_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=595n to=610n
meas tran r_b1_r2_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=595n to=610n
meas tran r_b1_r2_out find v(sa_out) at=610n
meas tran r_b1_r3_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=610n to=625n
meas tran r_b1_r3_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=610n to=625n
meas tran r_b1_r3_out find v(sa_out) at=625n
meas tran r_b1_r4_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=625n to=640n
meas tran r_b1_r4_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=625n to=640n
meas tran r_b1_r4_out find v(sa_out) at=640n
meas tran r_b1_r5_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=640n to=655n
meas tran r_b1_r5_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=640n to=655n
meas tran r_b1_r5_out find v(sa_out) at=655n
meas tran r_b1_r6_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=655n to=670n
meas tran r_b1_r6_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=655n to=670n
meas tran r_b1_r6_out find v(sa_out) at=670n
meas tran r_b1_r7_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=670n to=685n
meas tran r_b1_r7_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=670n to=685n
meas tran r_b1_r7_out find v(sa_out) at=685n
meas tran r_b1_r8_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=685n to=700n
meas tran r_b1_r8_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=685n to=700n
meas tran r_b1_r8_out find v(sa_out) at=700n
meas tran r_b1_r9_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=700n to=715n
meas tran r_b1_r9_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=700n to=715n
meas tran r_b1_r9_out find v(sa_out) at=715n
meas tran r_b1_r10_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=715n to=730n
meas tran r_b1_r10_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=715n to=730n
meas tran r_b1_r10_out find v(sa_out) at=730n
meas tran r_b1_r11_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=730n to=745n
meas tran r_b1_r11_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=730n to=745n
meas tran r_b1_r11_out find v(sa_out) at=745n
meas tran r_b1_r12_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=745n to=760n
meas tran r_b1_r12_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=745n to=760n
meas tran r_b1_r12_out find v(sa_out) at=760n
meas tran r_b1_r13_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=760n to=775n
meas tran r_b1_r13_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=760n to=775n
meas tran r_b1_r13_out find v(sa_out) at=775n
meas tran r_b1_r14_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=775n to=790n
meas tran r_b1_r14_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=775n to=790n
meas tran r_b1_r14_out find v(sa_out) at=790n
meas tran r_b1_r15_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=790n to=805n
meas tran r_b1_r15_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=790n to=805n
meas tran r_b1_r15_out find v(sa_out) at=805n
meas tran w_b0_r0_q find v(xcol.xc0.q) at=165n
meas tran w_b0_r0_qb find v(xcol.xc0.qb) at=165n
meas tran w_b0_r1_q find v(xcol.xc1.q) at=165n
meas tran w_b0_r1_qb find v(xcol.xc1.qb) at=165n
meas tran w_b0_r2_q find v(xcol.xc2.q) at=165n
meas tran w_b0_r2_qb find v(xcol.xc2.qb) at=165n
meas tran w_b0_r3_q find v(xcol.xc3.q) at=165n
meas tran w_b0_r3_qb find v(xcol.xc3.qb) at=165n
meas tran w_b0_r4_q find v(xcol.xc4.q) at=165n
meas tran w_b0_r4_qb find v(xcol.xc4.qb) at=165n
meas tran w_b0_r5_q find v(xcol.xc5.q) at=165n
meas tran w_b0_r5_qb find v(xcol.xc5.qb) at=165n
meas tran w_b0_r6_q find v(xcol.xc6.q) at=165n
meas tran w_b0_r6_qb find v(xcol.xc6.qb) at=165n
meas tran w_b0_r7_q find v(xcol.xc7.q) at=165n
meas tran w_b0_r7_qb find v(xcol.xc7.qb) at=165n
meas tran w_b0_r8_q find v(xcol.xc8.q) at=165n
meas tran w_b0_r8_qb find v(xcol.xc8.qb) at=165n
meas tran w_b0_r9_q find v(xcol.xc9.q) at=165n
meas tran w_b0_r9_qb find v(xcol.xc9.qb) at=165n
meas tran w_b0_r10_q find v(xcol.xc10.q) at=165n
meas tran w_b0_r10_qb find v(xcol.xc10.qb) at=165n
meas tran w_b0_r11_q find v(xcol.xc11.q) at=165n
meas tran w_b0_r11_qb find v(xcol.xc11.qb) at=165n
meas tran w_b0_r12_q find v(xcol.xc12.q) at=165n
meas tran w_b0_r12_qb find v(xcol.xc12.qb) at=165n
meas tran w_b0_r13_q find v(xcol.xc13.q) at=165n
meas tran w_b0_r13_qb find v(xcol.xc13.qb) at=165n
meas tran w_b0_r14_q find v(xcol.xc14.q) at=165n
meas tran w_b0_r14_qb find v(xcol.xc14.qb) at=165n
meas tran w_b0_r15_q find v(xcol.xc15.q) at=165n
meas tran w_b0_r15_qb find v(xcol.xc15.qb) at=165n
meas tran h_b0_r0_q find v(xcol.xc0.q) at=405n
meas tran h_b0_r0_qb find v(xcol.xc0.qb) at=405n
meas tran h_b0_r1_q find v(xcol.xc1.q) at=405n
meas tran h_b0_r1_qb find v(xcol.xc1.qb) at=405n
meas tran h_b0_r2_q find v(xcol.xc2.q) at=405n
meas tran h_b0_r2_qb find v(xcol.xc2.qb) at=405n
meas tran h_b0_r3_q find v(xcol.xc3.q) at=405n
meas tran h_b0_r3_qb find v(xcol.xc3.qb) at=405n
meas tran h_b0_r4_q find v(xcol.xc4.q) at=405n
meas tran h_b0_r4_qb find v(xcol.xc4.qb) at=405n
meas tran h_b0_r5_q find v(xcol.xc5.q) at=405n
meas tran h_b0_r5_qb find v(xcol.xc5.qb) at=405n
meas tran h_b0_r6_q find v(xcol.xc6.q) at=405n
meas tran h_b0_r6_qb find v(xcol.xc6.qb) at=405n
meas tran h_b0_r7_q find v(xcol.xc7.q) at=405n
meas tran h_b0_r7_qb find v(xcol.xc7.qb) at=405n
meas tran h_b0_r8_q find v(xcol.xc8.q) at=405n
meas tran h_b0_r8_qb find v(xcol.xc8.qb) at=405n
meas tran h_b0_r9_q find v(xcol.xc9.q) at=405n
meas tran h_b0_r9_qb find v(xcol.xc9.qb) at=405n
meas tran h_b0_r10_q find v(xcol.xc10.q) at=405n
meas tran h_b0_r10_qb find v(xcol.xc10.qb) at=405n
meas tran h_b0_r11_q find v(xcol.xc11.q) at=405n
meas tran h_b0_r11_qb find v(xcol.xc11.qb) at=405n
meas tran h_b0_r12_q find v(xcol.xc12.q) at=405n
meas tran h_b0_r12_qb find v(xcol.xc12.qb) at=405n
meas tran h_b0_r13_q find v(xcol.xc13.q) at=405n
meas tran h_b0_r13_qb find v(xcol.xc13.qb) at=405n
meas tran h_b0_r14_q find v(xcol.xc14.q) at=405n
meas tran h_b0_r14_qb find v(xcol.xc14.qb) at=405n
meas tran h_b0_r15_q find v(xcol.xc15.q) at=405n
meas tran h_b0_r15_qb find v(xcol.xc15.qb) at=405n
meas tran w_b1_r0_q find v(xcol.xc0.q) at=565n
meas tran w_b1_r0_qb find v(xcol.xc0.qb) at=565n
meas tran w_b1_r1_q find v(xcol.xc1.q) at=565n
meas tran w_b1_r1_qb find v(xcol.xc1.qb) at=565n
meas tran w_b1_r2_q find v(xcol.xc2.q) at=565n
meas tran w_b1_r2_qb find v(xcol.xc2.qb) at=565n
meas tran w_b1_r3_q find v(xcol.xc3.q) at=565n
meas tran w_b1_r3_qb find v(xcol.xc3.qb) at=565n
meas tran w_b1_r4_q find v(xcol.xc4.q) at=565n
meas tran w_b1_r4_qb find v(xcol.xc4.qb) at=565n
meas tran w_b1_r5_q find v(xcol.xc5.q) at=565n
meas tran w_b1_r5_qb find v(xcol.xc5.qb) at=565n
meas tran w_b1_r6_q find v(xcol.xc6.q) at=565n
meas tran w_b1_r6_qb find v(xcol.xc6.qb) at=565n
meas tran w_b1_r7_q find v(xcol.xc7.q) at=565n
meas tran w_b1_r7_qb find v(xcol.xc7.qb) at=565n
meas tran w_b1_r8_q find v(xcol.xc8.q) at=565n
meas tran w_b1_r8_qb find v(xcol.xc8.qb) at=565n
meas tran w_b1_r9_q find v(xcol.xc9.q) at=565n
meas tran w_b1_r9_qb find v(xcol.xc9.qb) at=565n
meas tran w_b1_r10_q find v(xcol.xc10.q) at=565n
meas tran w_b1_r10_qb find v(xcol.xc10.qb) at=565n
meas tran w_b1_r11_q find v(xcol.xc11.q) at=565n
meas tran w_b1_r11_qb find v(xcol.xc11.qb) at=565n
meas tran w_b1_r12_q find v(xcol.xc12.q) at=565n
meas tran w_b1_r12_qb find v(xcol.xc12.qb) at=565n
meas tran w_b1_r13_q find v(xcol.xc13.q) at=565n
meas tran w_b1_r13_qb find v(xcol.xc13.qb) at=565n
meas tran w_b1_r14_q find v(xcol.xc14.q) at=565n
meas tran w_b1_r14_qb find v(xcol.xc14.qb) at=565n
meas tran w_b1_r15_q find v(xcol.xc15.q) at=565n
meas tran w_b1_r15_qb find v(xcol.xc15.qb) at=565n
meas tran h_b1_r0_q find v(xcol.xc0.q) at=805n
meas tran h_b1_r0_qb find v(xcol.xc0.qb) at=805n
meas tran h_b1_r1_q find v(xcol.xc1.q) at=805n
meas tran h_b1_r1_qb find v(xcol.xc1.qb) at=805n
meas tran h_b1_r2_q find v(xcol.xc2.q) at=805n
meas tran h_b1_r2_qb find v(xcol.xc2.qb) at=805n
meas tran h_b1_r3_q find v(xcol.xc3.q) at=805n
meas tran h_b1_r3_qb find v(xcol.xc3.qb) at=805n
meas tran h_b1_r4_q find v(xcol.xc4.q) at=805n
meas tran h_b1_r4_qb find v(xcol.xc4.qb) at=805n
meas tran h_b1_r5_q find v(xcol.xc5.q) at=805n
meas tran h_b1_r5_qb find v(xcol.xc5.qb) at=805n
meas tran h_b1_r6_q find v(xcol.xc6.q) at=805n
meas tran h_b1_r6_qb find v(xcol.xc6.qb) at=805n
meas tran h_b1_r7_q find v(xcol.xc7.q) at=805n
meas tran h_b1_r7_qb find v(xcol.xc7.qb) at=805n
meas tran h_b1_r8_q find v(xcol.xc8.q) at=805n
meas tran h_b1_r8_qb find v(xcol.xc8.qb) at=805n
meas tran h_b1_r9_q find v(xcol.xc9.q) at=805n
meas tran h_b1_r9_qb find v(xcol.xc9.qb) at=805n
meas tran h_b1_r10_q find v(xcol.xc10.q) at=805n
meas tran h_b1_r10_qb find v(xcol.xc10.qb) at=805n
meas tran h_b1_r11_q find v(xcol.xc11.q) at=805n
meas tran h_b1_r11_qb find v(xcol.xc11.qb) at=805n
meas tran h_b1_r12_q find v(xcol.xc12.q) at=805n
meas tran h_b1_r12_qb find v(xcol.xc12.qb) at=805n
meas tran h_b1_r13_q find v(xcol.xc13.q) at=805n
meas tran h_b1_r13_qb find v(xcol.xc13.qb) at=805n
meas tran h_b1_r14_q find v(xcol.xc14.q) at=805n
meas tran h_b1_r14_qb find v(xcol.xc14.qb) at=805n
meas tran h_b1_r15_q find v(xcol.xc15.q) at=805n
meas tran h_b1_r15_qb find v(xcol.xc15.qb) at=805n
rusage all
.endc
.end
