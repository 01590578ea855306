* column_rw: every cell of column 0 written and read with both backgrounds at the controller's timing, on the
* column alone with its core drivers and loads; mismatch. Written by benches/make_column_rw.py: edit that, not this.
.param vdd=1.2
.include column_fixture.inc
vsup vddv 0 {vdd}
vctrl vddc 0 {vdd}
* awake throughout: the wordline keepers off
vwake wake_done_src 0 {vdd}
* 16 writes of 2 cycles then 16 reads of 2 for background 0, then again for background 1; cell (r, 0) holds r mod 2 xor background
vpreb preb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 25n 0 25.05n {vdd} 32.5n {vdd} 32.55n 0 35n 0 35.05n {vdd} 42.5n {vdd} 42.55n 0 45n 0 45.05n {vdd} 52.5n {vdd} 52.55n 0 55n 0 55.05n {vdd} 62.5n {vdd} 62.55n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 82.5n {vdd} 82.55n 0 85n 0 85.05n {vdd} 92.5n {vdd} 92.55n 0 95n 0 95.05n {vdd} 102.5n {vdd} 102.55n 0 105n 0 105.05n {vdd} 112.5n {vdd} 112.55n 0 115n 0 115.05n {vdd} 122.5n {vdd} 122.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 135n 0 135.05n {vdd} 142.5n {vdd} 142.55n 0 145n 0 145.05n {vdd} 152.5n {vdd} 152.55n 0 155n 0 155.05n {vdd} 162.5n {vdd} 162.55n 0 167.5n 0 167.55n {vdd} 175n {vdd} 175.05n 0 177.5n 0 177.55n {vdd} 185n {vdd} 185.05n 0 187.5n 0 187.55n {vdd} 195n {vdd} 195.05n 0 197.5n 0 197.55n {vdd} 205n {vdd} 205.05n 0 207.5n 0 207.55n {vdd} 215n {vdd} 215.05n 0 217.5n 0 217.55n {vdd} 225n {vdd} 225.05n 0 227.5n 0 227.55n {vdd} 235n {vdd} 235.05n 0 237.5n 0 237.55n {vdd} 245n {vdd} 245.05n 0 247.5n 0 247.55n {vdd} 255n {vdd} 255.05n 0 257.5n 0 257.55n {vdd} 265n {vdd} 265.05n 0 267.5n 0 267.55n {vdd} 275n {vdd} 275.05n 0 277.5n 0 277.55n {vdd} 285n {vdd} 285.05n 0 287.5n 0 287.55n {vdd} 295n {vdd} 295.05n 0 297.5n 0 297.55n {vdd} 305n {vdd} 305.05n 0 307.5n 0 307.55n {vdd} 315n {vdd} 315.05n 0 317.5n 0 317.55n {vdd} 325n {vdd} 325.05n 0 325n 0 325.05n {vdd} 332.5n {vdd} 332.55n 0 335n 0 335.05n {vdd} 342.5n {vdd} 342.55n 0 345n 0 345.05n {vdd} 352.5n {vdd} 352.55n 0 355n 0 355.05n {vdd} 362.5n {vdd} 362.55n 0 365n 0 365.05n {vdd} 372.5n {vdd} 372.55n 0 375n 0 375.05n {vdd} 382.5n {vdd} 382.55n 0 385n 0 385.05n {vdd} 392.5n {vdd} 392.55n 0 395n 0 395.05n {vdd} 402.5n {vdd} 402.55n 0 405n 0 405.05n {vdd} 412.5n {vdd} 412.55n 0 415n 0 415.05n {vdd} 422.5n {vdd} 422.55n 0 425n 0 425.05n {vdd} 432.5n {vdd} 432.55n 0 435n 0 435.05n {vdd} 442.5n {vdd} 442.55n 0 445n 0 445.05n {vdd} 452.5n {vdd} 452.55n 0 455n 0 455.05n {vdd} 462.5n {vdd} 462.55n 0 465n 0 465.05n {vdd} 472.5n {vdd} 472.55n 0 475n 0 475.05n {vdd} 482.5n {vdd} 482.55n 0 487.5n 0 487.55n {vdd} 495n {vdd} 495.05n 0 497.5n 0 497.55n {vdd} 505n {vdd} 505.05n 0 507.5n 0 507.55n {vdd} 515n {vdd} 515.05n 0 517.5n 0 517.55n {vdd} 525n {vdd} 525.05n 0 527.5n 0 527.55n {vdd} 535n {vdd} 535.05n 0 537.5n 0 537.55n {vdd} 545n {vdd} 545.05n 0 547.5n 0 547.55n {vdd} 555n {vdd} 555.05n 0 557.5n 0 557.55n {vdd} 565n {vdd} 565.05n 0 567.5n 0 567.55n {vdd} 575n {vdd} 575.05n 0 577.5n 0 577.55n {vdd} 585n {vdd} 585.05n 0 587.5n 0 587.55n {vdd} 595n {vdd} 595.05n 0 597.5n 0 597.55n {vdd} 605n {vdd} 605.05n 0 607.5n 0 607.55n {vdd} 615n {vdd} 615.05n 0 617.5n 0 617.55n {vdd} 625n {vdd} 625.05n 0 627.5n 0 627.55n {vdd} 635n {vdd} 635.05n 0 637.5n 0 637.55n {vdd} 645n {vdd} 645.05n 0)
veqb eqb_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 25n 0 25.05n {vdd} 32.5n {vdd} 32.55n 0 35n 0 35.05n {vdd} 42.5n {vdd} 42.55n 0 45n 0 45.05n {vdd} 52.5n {vdd} 52.55n 0 55n 0 55.05n {vdd} 62.5n {vdd} 62.55n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 82.5n {vdd} 82.55n 0 85n 0 85.05n {vdd} 92.5n {vdd} 92.55n 0 95n 0 95.05n {vdd} 102.5n {vdd} 102.55n 0 105n 0 105.05n {vdd} 112.5n {vdd} 112.55n 0 115n 0 115.05n {vdd} 122.5n {vdd} 122.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 135n 0 135.05n {vdd} 142.5n {vdd} 142.55n 0 145n 0 145.05n {vdd} 152.5n {vdd} 152.55n 0 155n 0 155.05n {vdd} 162.5n {vdd} 162.55n 0 167.5n 0 167.55n {vdd} 175n {vdd} 175.05n 0 177.5n 0 177.55n {vdd} 185n {vdd} 185.05n 0 187.5n 0 187.55n {vdd} 195n {vdd} 195.05n 0 197.5n 0 197.55n {vdd} 205n {vdd} 205.05n 0 207.5n 0 207.55n {vdd} 215n {vdd} 215.05n 0 217.5n 0 217.55n {vdd} 225n {vdd} 225.05n 0 227.5n 0 227.55n {vdd} 235n {vdd} 235.05n 0 237.5n 0 237.55n {vdd} 245n {vdd} 245.05n 0 247.5n 0 247.55n {vdd} 255n {vdd} 255.05n 0 257.5n 0 257.55n {vdd} 265n {vdd} 265.05n 0 267.5n 0 267.55n {vdd} 275n {vdd} 275.05n 0 277.5n 0 277.55n {vdd} 285n {vdd} 285.05n 0 287.5n 0 287.55n {vdd} 295n {vdd} 295.05n 0 297.5n 0 297.55n {vdd} 305n {vdd} 305.05n 0 307.5n 0 307.55n {vdd} 315n {vdd} 315.05n 0 317.5n 0 317.55n {vdd} 325n {vdd} 325.05n 0 325n 0 325.05n {vdd} 332.5n {vdd} 332.55n 0 335n 0 335.05n {vdd} 342.5n {vdd} 342.55n 0 345n 0 345.05n {vdd} 352.5n {vdd} 352.55n 0 355n 0 355.05n {vdd} 362.5n {vdd} 362.55n 0 365n 0 365.05n {vdd} 372.5n {vdd} 372.55n 0 375n 0 375.05n {vdd} 382.5n {vdd} 382.55n 0 385n 0 385.05n {vdd} 392.5n {vdd} 392.55n 0 395n 0 395.05n {vdd} 402.5n {vdd} 402.55n 0 405n 0 405.05n {vdd} 412.5n {vdd} 412.55n 0 415n 0 415.05n {vdd} 422.5n {vdd} 422.55n 0 425n 0 425.05n {vdd} 432.5n {vdd} 432.55n 0 435n 0 435.05n {vdd} 442.5n {vdd} 442.55n 0 445n 0 445.05n {vdd} 452.5n {vdd} 452.55n 0 455n 0 455.05n {vdd} 462.5n {vdd} 462.55n 0 465n 0 465.05n {vdd} 472.5n {vdd} 472.55n 0 475n 0 475.05n {vdd} 482.5n {vdd} 482.55n 0 487.5n 0 487.55n {vdd} 495n {vdd} 495.05n 0 497.5n 0 497.55n {vdd} 505n {vdd} 505.05n 0 507.5n 0 507.55n {vdd} 515n {vdd} 515.05n 0 517.5n 0 517.55n {vdd} 525n {vdd} 525.05n 0 527.5n 0 527.55n {vdd} 535n {vdd} 535.05n 0 537.5n 0 537.55n {vdd} 545n {vdd} 545.05n 0 547.5n 0 547.55n {vdd} 555n {vdd} 555.05n 0 557.5n 0 557.55n {vdd} 565n {vdd} 565.05n 0 567.5n 0 567.55n {vdd} 575n {vdd} 575.05n 0 577.5n 0 577.55n {vdd} 585n {vdd} 585.05n 0 587.5n 0 587.55n {vdd} 595n {vdd} 595.05n 0 597.5n 0 597.55n {vdd} 605n {vdd} 605.05n 0 607.5n 0 607.55n {vdd} 615n {vdd} 615.05n 0 617.5n 0 617.55n {vdd} 625n {vdd} 625.05n 0 627.5n 0 627.55n {vdd} 635n {vdd} 635.05n 0 637.5n 0 637.55n {vdd} 645n {vdd} 645.05n 0)
vwen wen_src 0 pwl(0 0 5n 0 5.05n {vdd} 12.5n {vdd} 12.55n 0 15n 0 15.05n {vdd} 22.5n {vdd} 22.55n 0 25n 0 25.05n {vdd} 32.5n {vdd} 32.55n 0 35n 0 35.05n {vdd} 42.5n {vdd} 42.55n 0 45n 0 45.05n {vdd} 52.5n {vdd} 52.55n 0 55n 0 55.05n {vdd} 62.5n {vdd} 62.55n 0 65n 0 65.05n {vdd} 72.5n {vdd} 72.55n 0 75n 0 75.05n {vdd} 82.5n {vdd} 82.55n 0 85n 0 85.05n {vdd} 92.5n {vdd} 92.55n 0 95n 0 95.05n {vdd} 102.5n {vdd} 102.55n 0 105n 0 105.05n {vdd} 112.5n {vdd} 112.55n 0 115n 0 115.05n {vdd} 122.5n {vdd} 122.55n 0 125n 0 125.05n {vdd} 132.5n {vdd} 132.55n 0 135n 0 135.05n {vdd} 142.5n {vdd} 142.55n 0 145n 0 145.05n {vdd} 152.5n {vdd} 152.55n 0 155n 0 155.05n {vdd} 162.5n {vdd} 162.55n 0 325n 0 325.05n {vdd} 332.5n {vdd} 332.55n 0 335n 0 335.05n {vdd} 342.5n {vdd} 342.55n 0 345n 0 345.05n {vdd} 352.5n {vdd} 352.55n 0 355n 0 355.05n {vdd} 362.5n {vdd} 362.55n 0 365n 0 365.05n {vdd} 372.5n {vdd} 372.55n 0 375n 0 375.05n {vdd} 382.5n {vdd} 382.55n 0 385n 0 385.05n {vdd} 392.5n {vdd} 392.55n 0 395n 0 395.05n {vdd} 402.5n {vdd} 402.55n 0 405n 0 405.05n {vdd} 412.5n {vdd} 412.55n 0 415n 0 415.05n {vdd} 422.5n {vdd} 422.55n 0 425n 0 425.05n {vdd} 432.5n {vdd} 432.55n 0 435n 0 435.05n {vdd} 442.5n {vdd} 442.55n 0 445n 0 445.05n {vdd} 452.5n {vdd} 452.55n 0 455n 0 455.05n {vdd} 462.5n {vdd} 462.55n 0 465n 0 465.05n {vdd} 472.5n {vdd} 472.55n 0 475n 0 475.05n {vdd} 482.5n {vdd} 482.55n 0)
vwd wd_src 0 pwl(0 0 15n 0 15.05n {vdd} 25n {vdd} 25.05n 0 35n 0 35.05n {vdd} 45n {vdd} 45.05n 0 55n 0 55.05n {vdd} 65n {vdd} 65.05n 0 75n 0 75.05n {vdd} 85n {vdd} 85.05n 0 95n 0 95.05n {vdd} 105n {vdd} 105.05n 0 115n 0 115.05n {vdd} 125n {vdd} 125.05n 0 135n 0 135.05n {vdd} 145n {vdd} 145.05n 0 155n 0 155.05n {vdd} 165n {vdd} 165.05n 0 175n 0 175.05n {vdd} 185n {vdd} 185.05n 0 195n 0 195.05n {vdd} 205n {vdd} 205.05n 0 215n 0 215.05n {vdd} 225n {vdd} 225.05n 0 235n 0 235.05n {vdd} 245n {vdd} 245.05n 0 255n 0 255.05n {vdd} 265n {vdd} 265.05n 0 275n 0 275.05n {vdd} 285n {vdd} 285.05n 0 295n 0 295.05n {vdd} 305n {vdd} 305.05n 0 315n 0 315.05n {vdd} 335n {vdd} 335.05n 0 345n 0 345.05n {vdd} 355n {vdd} 355.05n 0 365n 0 365.05n {vdd} 375n {vdd} 375.05n 0 385n 0 385.05n {vdd} 395n {vdd} 395.05n 0 405n 0 405.05n {vdd} 415n {vdd} 415.05n 0 425n 0 425.05n {vdd} 435n {vdd} 435.05n 0 445n 0 445.05n {vdd} 455n {vdd} 455.05n 0 465n 0 465.05n {vdd} 475n {vdd} 475.05n 0 485n 0 485.05n {vdd} 495n {vdd} 495.05n 0 505n 0 505.05n {vdd} 515n {vdd} 515.05n 0 525n 0 525.05n {vdd} 535n {vdd} 535.05n 0 545n 0 545.05n {vdd} 555n {vdd} 555.05n 0 565n 0 565.05n {vdd} 575n {vdd} 575.05n 0 585n 0 585.05n {vdd} 595n {vdd} 595.05n 0 605n 0 605.05n {vdd} 615n {vdd} 615.05n 0 625n 0 625.05n {vdd} 635n {vdd} 635.05n 0)
vsaen saen_src 0 pwl(0 0 167.5n 0 167.55n {vdd} 172.5n {vdd} 172.55n 0 177.5n 0 177.55n {vdd} 182.5n {vdd} 182.55n 0 187.5n 0 187.55n {vdd} 192.5n {vdd} 192.55n 0 197.5n 0 197.55n {vdd} 202.5n {vdd} 202.55n 0 207.5n 0 207.55n {vdd} 212.5n {vdd} 212.55n 0 217.5n 0 217.55n {vdd} 222.5n {vdd} 222.55n 0 227.5n 0 227.55n {vdd} 232.5n {vdd} 232.55n 0 237.5n 0 237.55n {vdd} 242.5n {vdd} 242.55n 0 247.5n 0 247.55n {vdd} 252.5n {vdd} 252.55n 0 257.5n 0 257.55n {vdd} 262.5n {vdd} 262.55n 0 267.5n 0 267.55n {vdd} 272.5n {vdd} 272.55n 0 277.5n 0 277.55n {vdd} 282.5n {vdd} 282.55n 0 287.5n 0 287.55n {vdd} 292.5n {vdd} 292.55n 0 297.5n 0 297.55n {vdd} 302.5n {vdd} 302.55n 0 307.5n 0 307.55n {vdd} 312.5n {vdd} 312.55n 0 317.5n 0 317.55n {vdd} 322.5n {vdd} 322.55n 0 487.5n 0 487.55n {vdd} 492.5n {vdd} 492.55n 0 497.5n 0 497.55n {vdd} 502.5n {vdd} 502.55n 0 507.5n 0 507.55n {vdd} 512.5n {vdd} 512.55n 0 517.5n 0 517.55n {vdd} 522.5n {vdd} 522.55n 0 527.5n 0 527.55n {vdd} 532.5n {vdd} 532.55n 0 537.5n 0 537.55n {vdd} 542.5n {vdd} 542.55n 0 547.5n 0 547.55n {vdd} 552.5n {vdd} 552.55n 0 557.5n 0 557.55n {vdd} 562.5n {vdd} 562.55n 0 567.5n 0 567.55n {vdd} 572.5n {vdd} 572.55n 0 577.5n 0 577.55n {vdd} 582.5n {vdd} 582.55n 0 587.5n 0 587.55n {vdd} 592.5n {vdd} 592.55n 0 597.5n 0 597.55n {vdd} 602.5n {vdd} 602.55n 0 607.5n 0 607.55n {vdd} 612.5n {vdd} 612.55n 0 617.5n 0 617.55n {vdd} 622.5n {vdd} 622.55n 0 627.5n 0 627.55n {vdd} 632.5n {vdd} 632.55n 0 637.5n 0 637.55n {vdd} 642.5n {vdd} 642.55n 0)
vwl_en wl_en_src 0 pwl(0 0 7.73n 0 7.78n {vdd} 10.23n {vdd} 10.28n 0 17.73n 0 17.78n {vdd} 20.23n {vdd} 20.28n 0 27.73n 0 27.78n {vdd} 30.23n {vdd} 30.28n 0 37.73n 0 37.78n {vdd} 40.23n {vdd} 40.28n 0 47.73n 0 47.78n {vdd} 50.23n {vdd} 50.28n 0 57.73n 0 57.78n {vdd} 60.23n {vdd} 60.28n 0 67.73n 0 67.78n {vdd} 70.23n {vdd} 70.28n 0 77.73n 0 77.78n {vdd} 80.23n {vdd} 80.28n 0 87.73n 0 87.78n {vdd} 90.23n {vdd} 90.28n 0 97.73n 0 97.78n {vdd} 100.23n {vdd} 100.28n 0 107.73n 0 107.78n {vdd} 110.23n {vdd} 110.28n 0 117.73n 0 117.78n {vdd} 120.23n {vdd} 120.28n 0 127.73n 0 127.78n {vdd} 130.23n {vdd} 130.28n 0 137.73n 0 137.78n {vdd} 140.23n {vdd} 140.28n 0 147.73n 0 147.78n {vdd} 150.23n {vdd} 150.28n 0 157.73n 0 157.78n {vdd} 160.23n {vdd} 160.28n 0 167.73n 0 167.78n {vdd} 172.73n {vdd} 172.78n 0 177.73n 0 177.78n {vdd} 182.73n {vdd} 182.78n 0 187.73n 0 187.78n {vdd} 192.73n {vdd} 192.78n 0 197.73n 0 197.78n {vdd} 202.73n {vdd} 202.78n 0 207.73n 0 207.78n {vdd} 212.73n {vdd} 212.78n 0 217.73n 0 217.78n {vdd} 222.73n {vdd} 222.78n 0 227.73n 0 227.78n {vdd} 232.73n {vdd} 232.78n 0 237.73n 0 237.78n {vdd} 242.73n {vdd} 242.78n 0 247.73n 0 247.78n {vdd} 252.73n {vdd} 252.78n 0 257.73n 0 257.78n {vdd} 262.73n {vdd} 262.78n 0 267.73n 0 267.78n {vdd} 272.73n {vdd} 272.78n 0 277.73n 0 277.78n {vdd} 282.73n {vdd} 282.78n 0 287.73n 0 287.78n {vdd} 292.73n {vdd} 292.78n 0 297.73n 0 297.78n {vdd} 302.73n {vdd} 302.78n 0 307.73n 0 307.78n {vdd} 312.73n {vdd} 312.78n 0 317.73n 0 317.78n {vdd} 322.73n {vdd} 322.78n 0 327.73n 0 327.78n {vdd} 330.23n {vdd} 330.28n 0 337.73n 0 337.78n {vdd} 340.23n {vdd} 340.28n 0 347.73n 0 347.78n {vdd} 350.23n {vdd} 350.28n 0 357.73n 0 357.78n {vdd} 360.23n {vdd} 360.28n 0 367.73n 0 367.78n {vdd} 370.23n {vdd} 370.28n 0 377.73n 0 377.78n {vdd} 380.23n {vdd} 380.28n 0 387.73n 0 387.78n {vdd} 390.23n {vdd} 390.28n 0 397.73n 0 397.78n {vdd} 400.23n {vdd} 400.28n 0 407.73n 0 407.78n {vdd} 410.23n {vdd} 410.28n 0 417.73n 0 417.78n {vdd} 420.23n {vdd} 420.28n 0 427.73n 0 427.78n {vdd} 430.23n {vdd} 430.28n 0 437.73n 0 437.78n {vdd} 440.23n {vdd} 440.28n 0 447.73n 0 447.78n {vdd} 450.23n {vdd} 450.28n 0 457.73n 0 457.78n {vdd} 460.23n {vdd} 460.28n 0 467.73n 0 467.78n {vdd} 470.23n {vdd} 470.28n 0 477.73n 0 477.78n {vdd} 480.23n {vdd} 480.28n 0 487.73n 0 487.78n {vdd} 492.73n {vdd} 492.78n 0 497.73n 0 497.78n {vdd} 502.73n {vdd} 502.78n 0 507.73n 0 507.78n {vdd} 512.73n {vdd} 512.78n 0 517.73n 0 517.78n {vdd} 522.73n {vdd} 522.78n 0 527.73n 0 527.78n {vdd} 532.73n {vdd} 532.78n 0 537.73n 0 537.78n {vdd} 542.73n {vdd} 542.78n 0 547.73n 0 547.78n {vdd} 552.73n {vdd} 552.78n 0 557.73n 0 557.78n {vdd} 562.73n {vdd} 562.78n 0 567.73n 0 567.78n {vdd} 572.73n {vdd} 572.78n 0 577.73n 0 577.78n {vdd} 582.73n {vdd} 582.78n 0 587.73n 0 587.78n {vdd} 592.73n {vdd} 592.78n 0 597.73n 0 597.78n {vdd} 602.73n {vdd} 602.78n 0 607.73n 0 607.78n {vdd} 612.73n {vdd} 612.78n 0 617.73n 0 617.78n {vdd} 622.73n {vdd} 622.78n 0 627.73n 0 627.78n {vdd} 632.73n {vdd} 632.78n 0 637.73n 0 637.78n {vdd} 642.73n {vdd} 642.78n 0)
vwl_0 wl_0_src 0 pwl(0 0 7.73n 0 7.78n {vdd} 10.23n {vdd} 10.28n 0 167.73n 0 167.78n {vdd} 172.73n {vdd} 172.78n 0 327.73n 0 327.78n {vdd} 330.23n {vdd} 330.28n 0 487.73n 0 487.78n {vdd} 492.73n {vdd} 492.78n 0)
vwl_1 wl_1_src 0 pwl(0 0 17.73n 0 17.78n {vdd} 20.23n {vdd} 20.28n 0 177.73n 0 177.78n {vdd} 182.73n {vdd} 182.78n 0 337.73n 0 337.78n {vdd} 340.23n {vdd} 340.28n 0 497.73n 0 497.78n {vdd} 502.73n {vdd} 502.78n 0)
vwl_2 wl_2_src 0 pwl(0 0 27.73n 0 27.78n {vdd} 30.23n {vdd} 30.28n 0 187.73n 0 187.78n {vdd} 192.73n {vdd} 192.78n 0 347.73n 0 347.78n {vdd} 350.23n {vdd} 350.28n 0 507.73n 0 507.78n {vdd} 512.73n {vdd} 512.78n 0)
vwl_3 wl_3_src 0 pwl(0 0 37.73n 0 37.78n {vdd} 40.23n {vdd} 40.28n 0 197.73n 0 197.78n {vdd} 202.73n {vdd} 202.78n 0 357.73n 0 357.78n {vdd} 360.23n {vdd} 360.28n 0 517.73n 0 517.78n {vdd} 522.73n {vdd} 522.78n 0)
vwl_4 wl_4_src 0 pwl(0 0 47.73n 0 47.78n {vdd} 50.23n {vdd} 50.28n 0 207.73n 0 207.78n {vdd} 212.73n {vdd} 212.78n 0 367.73n 0 367.78n {vdd} 370.23n {vdd} 370.28n 0 527.73n 0 527.78n {vdd} 532.73n {vdd} 532.78n 0)
vwl_5 wl_5_src 0 pwl(0 0 57.73n 0 57.78n {vdd} 60.23n {vdd} 60.28n 0 217.73n 0 217.78n {vdd} 222.73n {vdd} 222.78n 0 377.73n 0 377.78n {vdd} 380.23n {vdd} 380.28n 0 537.73n 0 537.78n {vdd} 542.73n {vdd} 542.78n 0)
vwl_6 wl_6_src 0 pwl(0 0 67.73n 0 67.78n {vdd} 70.23n {vdd} 70.28n 0 227.73n 0 227.78n {vdd} 232.73n {vdd} 232.78n 0 387.73n 0 387.78n {vdd} 390.23n {vdd} 390.28n 0 547.73n 0 547.78n {vdd} 552.73n {vdd} 552.78n 0)
vwl_7 wl_7_src 0 pwl(0 0 77.73n 0 77.78n {vdd} 80.23n {vdd} 80.28n 0 237.73n 0 237.78n {vdd} 242.73n {vdd} 242.78n 0 397.73n 0 397.78n {vdd} 400.23n {vdd} 400.28n 0 557.73n 0 557.78n {vdd} 562.73n {vdd} 562.78n 0)
vwl_8 wl_8_src 0 pwl(0 0 87.73n 0 87.78n {vdd} 90.23n {vdd} 90.28n 0 247.73n 0 247.78n {vdd} 252.73n {vdd} 252.78n 0 407.73n 0 407.78n {vdd} 410.23n {vdd} 410.28n 0 567.73n 0 567.78n {vdd} 572.73n {vdd} 572.78n 0)
vwl_9 wl_9_src 0 pwl(0 0 97.73n 0 97.78n {vdd} 100.23n {vdd} 100.28n 0 257.73n 0 257.78n {vdd} 262.73n {vdd} 262.78n 0 417.73n 0 417.78n {vdd} 420.23n {vdd} 420.28n 0 577.73n 0 577.78n {vdd} 582.73n {vdd} 582.78n 0)
vwl_10 wl_10_src 0 pwl(0 0 107.73n 0 107.78n {vdd} 110.23n {vdd} 110.28n 0 267.73n 0 267.78n {vdd} 272.73n {vdd} 272.78n 0 427.73n 0 427.78n {vdd} 430.23n {vdd} 430.28n 0 587.73n 0 587.78n {vdd} 592.73n {vdd} 592.78n 0)
vwl_11 wl_11_src 0 pwl(0 0 117.73n 0 117.78n {vdd} 120.23n {vdd} 120.28n 0 277.73n 0 277.78n {vdd} 282.73n {vdd} 282.78n 0 437.73n 0 437.78n {vdd} 440.23n {vdd} 440.28n 0 597.73n 0 597.78n {vdd} 602.73n {vdd} 602.78n 0)
vwl_12 wl_12_src 0 pwl(0 0 127.73n 0 127.78n {vdd} 130.23n {vdd} 130.28n 0 287.73n 0 287.78n {vdd} 292.73n {vdd} 292.78n 0 447.73n 0 447.78n {vdd} 450.23n {vdd} 450.28n 0 607.73n 0 607.78n {vdd} 612.73n {vdd} 612.78n 0)
vwl_13 wl_13_src 0 pwl(0 0 137.73n 0 137.78n {vdd} 140.23n {vdd} 140.28n 0 297.73n 0 297.78n {vdd} 302.73n {vdd} 302.78n 0 457.73n 0 457.78n {vdd} 460.23n {vdd} 460.28n 0 617.73n 0 617.78n {vdd} 622.73n {vdd} 622.78n 0)
vwl_14 wl_14_src 0 pwl(0 0 147.73n 0 147.78n {vdd} 150.23n {vdd} 150.28n 0 307.73n 0 307.78n {vdd} 312.73n {vdd} 312.78n 0 467.73n 0 467.78n {vdd} 470.23n {vdd} 470.28n 0 627.73n 0 627.78n {vdd} 632.73n {vdd} 632.78n 0)
vwl_15 wl_15_src 0 pwl(0 0 157.73n 0 157.78n {vdd} 160.23n {vdd} 160.28n 0 317.73n 0 317.78n {vdd} 322.73n {vdd} 322.78n 0 477.73n 0 477.78n {vdd} 480.23n {vdd} 480.28n 0 637.73n 0 637.78n {vdd} 642.73n {vdd} 642.78n 0)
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
tran 100p 646n 0 100p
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
meas tran r_b0_r0_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=165n to=175n
meas tran r_b0_r0_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=165n to=175n
meas tran r_b0_r0_out find v(sa_out) at=175n
meas tran r_b0_r1_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=175n to=185n
meas tran r_b0_r1_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=175n to=185n
meas tran r_b0_r1_out find v(sa_out) at=185n
meas tran r_b0_r2_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=185n to=195n
meas tran r_b0_r2_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=185n to=195n
meas tran r_b0_r2_out find v(sa_out) at=195n
meas tran r_b0_r3_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=195n to=205n
meas tran r_b0_r3_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=195n to=205n
meas tran r_b0_r3_out find v(sa_out) at=205n
meas tran r_b0_r4_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=205n to=215n
meas tran r_b0_r4_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=205n to=215n
meas tran r_b0_r4_out find v(sa_out) at=215n
meas tran r_b0_r5_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=215n to=225n
meas tran r_b0_r5_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=215n to=225n
meas tran r_b0_r5_out find v(sa_out) at=225n
meas tran r_b0_r6_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=225n to=235n
meas tran r_b0_r6_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=225n to=235n
meas tran r_b0_r6_out find v(sa_out) at=235n
meas tran r_b0_r7_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=235n to=245n
meas tran r_b0_r7_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=235n to=245n
meas tran r_b0_r7_out find v(sa_out) at=245n
meas tran r_b0_r8_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=245n to=255n
meas tran r_b0_r8_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=245n to=255n
meas tran r_b0_r8_out find v(sa_out) at=255n
meas tran r_b0_r9_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=255n to=265n
meas tran r_b0_r9_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=255n to=265n
meas tran r_b0_r9_out find v(sa_out) at=265n
meas tran r_b0_r10_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=265n to=275n
meas tran r_b0_r10_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=265n to=275n
meas tran r_b0_r10_out find v(sa_out) at=275n
meas tran r_b0_r11_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=275n to=285n
meas tran r_b0_r11_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=275n to=285n
meas tran r_b0_r11_out find v(sa_out) at=285n
meas tran r_b0_r12_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=285n to=295n
meas tran r_b0_r12_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=285n to=295n
meas tran r_b0_r12_out find v(sa_out) at=295n
meas tran r_b0_r13_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=295n to=305n
meas tran r_b0_r13_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=295n to=305n
meas tran r_b0_r13_out find v(sa_out) at=305n
meas tran r_b0_r14_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=305n to=315n
meas tran r_b0_r14_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=305n to=315n
meas tran r_b0_r14_out find v(sa_out) at=315n
meas tran r_b0_r15_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=315n to=325n
meas tran r_b0_r15_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=315n to=325n
meas tran r_b0_r15_out find v(sa_out) at=325n
meas tran w_b1_r0_rise when v(wl_0)=$&half rise=1 from=325n to=335n
meas tran w_b1_r0_fall when v(wl_0)=$&half fall=1 from=325n to=335n
meas tran w_b1_r0_flip when v(xcol.xc0.q)=v(xcol.xc0.qb) cross=1 from=325n to=335n
meas tran w_b1_r1_rise when v(wl_1)=$&half rise=1 from=335n to=345n
meas tran w_b1_r1_fall when v(wl_1)=$&half fall=1 from=335n to=345n
meas tran w_b1_r1_flip when v(xcol.xc1.q)=v(xcol.xc1.qb) cross=1 from=335n to=345n
meas tran w_b1_r2_rise when v(wl_2)=$&half rise=1 from=345n to=355n
meas tran w_b1_r2_fall when v(wl_2)=$&half fall=1 from=345n to=355n
meas tran w_b1_r2_flip when v(xcol.xc2.q)=v(xcol.xc2.qb) cross=1 from=345n to=355n
meas tran w_b1_r3_rise when v(wl_3)=$&half rise=1 from=355n to=365n
meas tran w_b1_r3_fall when v(wl_3)=$&half fall=1 from=355n to=365n
meas tran w_b1_r3_flip when v(xcol.xc3.q)=v(xcol.xc3.qb) cross=1 from=355n to=365n
meas tran w_b1_r4_rise when v(wl_4)=$&half rise=1 from=365n to=375n
meas tran w_b1_r4_fall when v(wl_4)=$&half fall=1 from=365n to=375n
meas tran w_b1_r4_flip when v(xcol.xc4.q)=v(xcol.xc4.qb) cross=1 from=365n to=375n
meas tran w_b1_r5_rise when v(wl_5)=$&half rise=1 from=375n to=385n
meas tran w_b1_r5_fall when v(wl_5)=$&half fall=1 from=375n to=385n
meas tran w_b1_r5_flip when v(xcol.xc5.q)=v(xcol.xc5.qb) cross=1 from=375n to=385n
meas tran w_b1_r6_rise when v(wl_6)=$&half rise=1 from=385n to=395n
meas tran w_b1_r6_fall when v(wl_6)=$&half fall=1 from=385n to=395n
meas tran w_b1_r6_flip when v(xcol.xc6.q)=v(xcol.xc6.qb) cross=1 from=385n to=395n
meas tran w_b1_r7_rise when v(wl_7)=$&half rise=1 from=395n to=405n
meas tran w_b1_r7_fall when v(wl_7)=$&half fall=1 from=395n to=405n
meas tran w_b1_r7_flip when v(xcol.xc7.q)=v(xcol.xc7.qb) cross=1 from=395n to=405n
meas tran w_b1_r8_rise when v(wl_8)=$&half rise=1 from=405n to=415n
meas tran w_b1_r8_fall when v(wl_8)=$&half fall=1 from=405n to=415n
meas tran w_b1_r8_flip when v(xcol.xc8.q)=v(xcol.xc8.qb) cross=1 from=405n to=415n
meas tran w_b1_r9_rise when v(wl_9)=$&half rise=1 from=415n to=425n
meas tran w_b1_r9_fall when v(wl_9)=$&half fall=1 from=415n to=425n
meas tran w_b1_r9_flip when v(xcol.xc9.q)=v(xcol.xc9.qb) cross=1 from=415n to=425n
meas tran w_b1_r10_rise when v(wl_10)=$&half rise=1 from=425n to=435n
meas tran w_b1_r10_fall when v(wl_10)=$&half fall=1 from=425n to=435n
meas tran w_b1_r10_flip when v(xcol.xc10.q)=v(xcol.xc10.qb) cross=1 from=425n to=435n
meas tran w_b1_r11_rise when v(wl_11)=$&half rise=1 from=435n to=445n
meas tran w_b1_r11_fall when v(wl_11)=$&half fall=1 from=435n to=445n
meas tran w_b1_r11_flip when v(xcol.xc11.q)=v(xcol.xc11.qb) cross=1 from=435n to=445n
meas tran w_b1_r12_rise when v(wl_12)=$&half rise=1 from=445n to=455n
meas tran w_b1_r12_fall when v(wl_12)=$&half fall=1 from=445n to=455n
meas tran w_b1_r12_flip when v(xcol.xc12.q)=v(xcol.xc12.qb) cross=1 from=445n to=455n
meas tran w_b1_r13_rise when v(wl_13)=$&half rise=1 from=455n to=465n
meas tran w_b1_r13_fall when v(wl_13)=$&half fall=1 from=455n to=465n
meas tran w_b1_r13_flip when v(xcol.xc13.q)=v(xcol.xc13.qb) cross=1 from=455n to=465n
meas tran w_b1_r14_rise when v(wl_14)=$&half rise=1 from=465n to=475n
meas tran w_b1_r14_fall when v(wl_14)=$&half fall=1 from=465n to=475n
meas tran w_b1_r14_flip when v(xcol.xc14.q)=v(xcol.xc14.qb) cross=1 from=465n to=475n
meas tran w_b1_r15_rise when v(wl_15)=$&half rise=1 from=475n to=485n
meas tran w_b1_r15_fall when v(wl_15)=$&half fall=1 from=475n to=485n
meas tran w_b1_r15_flip when v(xcol.xc15.q)=v(xcol.xc15.qb) cross=1 from=475n to=485n
meas tran r_b1_r0_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=485n to=495n
meas tran r_b1_r0_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=485n to=495n
meas tran r_b1_r0_out find v(sa_out) at=495n
meas tran r_b1_r1_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=495n to=505n
meas tran r_b1_r1_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=495n to=505n
meas tran r_b1_r1_out find v(sa_out) at=505n
meas tran r_b1_r2_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=505n to=515n
meas tran r_b1_r2_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=505n to=515n
meas tran r_b1_r2_out find v(sa_out) at=515n
meas tran r_b1_r3_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=515n to=525n
meas tran r_b1_r3_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=515n to=525n
meas tran r_b1_r3_out find v(sa_out) at=525n
meas tran r_b1_r4_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=525n to=535n
meas tran r_b1_r4_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=525n to=535n
meas tran r_b1_r4_out find v(sa_out) at=535n
meas tran r_b1_r5_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=535n to=545n
meas tran r_b1_r5_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=535n to=545n
meas tran r_b1_r5_out find v(sa_out) at=545n
meas tran r_b1_r6_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=545n to=555n
meas tran r_b1_r6_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=545n to=555n
meas tran r_b1_r6_out find v(sa_out) at=555n
meas tran r_b1_r7_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=555n to=565n
meas tran r_b1_r7_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=555n to=565n
meas tran r_b1_r7_out find v(sa_out) at=565n
meas tran r_b1_r8_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=565n to=575n
meas tran r_b1_r8_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=565n to=575n
meas tran r_b1_r8_out find v(sa_out) at=575n
meas tran r_b1_r9_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=575n to=585n
meas tran r_b1_r9_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=575n to=585n
meas tran r_b1_r9_out find v(sa_out) at=585n
meas tran r_b1_r10_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=585n to=595n
meas tran r_b1_r10_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=585n to=595n
meas tran r_b1_r10_out find v(sa_out) at=595n
meas tran r_b1_r11_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=595n to=605n
meas tran r_b1_r11_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=595n to=605n
meas tran r_b1_r11_out find v(sa_out) at=605n
meas tran r_b1_r12_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=605n to=615n
meas tran r_b1_r12_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=605n to=615n
meas tran r_b1_r12_out find v(sa_out) at=615n
meas tran r_b1_r13_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=615n to=625n
meas tran r_b1_r13_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=615n to=625n
meas tran r_b1_r13_out find v(sa_out) at=625n
meas tran r_b1_r14_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=625n to=635n
meas tran r_b1_r14_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=625n to=635n
meas tran r_b1_r14_out find v(sa_out) at=635n
meas tran r_b1_r15_bl find v(xcol.bl) when v(saen)=$&half rise=1 from=635n to=645n
meas tran r_b1_r15_blb find v(xcol.blb) when v(saen)=$&half rise=1 from=635n to=645n
meas tran r_b1_r15_out find v(sa_out) at=645n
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
meas tran h_b0_r0_q find v(xcol.xc0.q) at=325n
meas tran h_b0_r0_qb find v(xcol.xc0.qb) at=325n
meas tran h_b0_r1_q find v(xcol.xc1.q) at=325n
meas tran h_b0_r1_qb find v(xcol.xc1.qb) at=325n
meas tran h_b0_r2_q find v(xcol.xc2.q) at=325n
meas tran h_b0_r2_qb find v(xcol.xc2.qb) at=325n
meas tran h_b0_r3_q find v(xcol.xc3.q) at=325n
meas tran h_b0_r3_qb find v(xcol.xc3.qb) at=325n
meas tran h_b0_r4_q find v(xcol.xc4.q) at=325n
meas tran h_b0_r4_qb find v(xcol.xc4.qb) at=325n
meas tran h_b0_r5_q find v(xcol.xc5.q) at=325n
meas tran h_b0_r5_qb find v(xcol.xc5.qb) at=325n
meas tran h_b0_r6_q find v(xcol.xc6.q) at=325n
meas tran h_b0_r6_qb find v(xcol.xc6.qb) at=325n
meas tran h_b0_r7_q find v(xcol.xc7.q) at=325n
meas tran h_b0_r7_qb find v(xcol.xc7.qb) at=325n
meas tran h_b0_r8_q find v(xcol.xc8.q) at=325n
meas tran h_b0_r8_qb find v(xcol.xc8.qb) at=325n
meas tran h_b0_r9_q find v(xcol.xc9.q) at=325n
meas tran h_b0_r9_qb find v(xcol.xc9.qb) at=325n
meas tran h_b0_r10_q find v(xcol.xc10.q) at=325n
meas tran h_b0_r10_qb find v(xcol.xc10.qb) at=325n
meas tran h_b0_r11_q find v(xcol.xc11.q) at=325n
meas tran h_b0_r11_qb find v(xcol.xc11.qb) at=325n
meas tran h_b0_r12_q find v(xcol.xc12.q) at=325n
meas tran h_b0_r12_qb find v(xcol.xc12.qb) at=325n
meas tran h_b0_r13_q find v(xcol.xc13.q) at=325n
meas tran h_b0_r13_qb find v(xcol.xc13.qb) at=325n
meas tran h_b0_r14_q find v(xcol.xc14.q) at=325n
meas tran h_b0_r14_qb find v(xcol.xc14.qb) at=325n
meas tran h_b0_r15_q find v(xcol.xc15.q) at=325n
meas tran h_b0_r15_qb find v(xcol.xc15.qb) at=325n
meas tran w_b1_r0_q find v(xcol.xc0.q) at=485n
meas tran w_b1_r0_qb find v(xcol.xc0.qb) at=485n
meas tran w_b1_r1_q find v(xcol.xc1.q) at=485n
meas tran w_b1_r1_qb find v(xcol.xc1.qb) at=485n
meas tran w_b1_r2_q find v(xcol.xc2.q) at=485n
meas tran w_b1_r2_qb find v(xcol.xc2.qb) at=485n
meas tran w_b1_r3_q find v(xcol.xc3.q) at=485n
meas tran w_b1_r3_qb find v(xcol.xc3.qb) at=485n
meas tran w_b1_r4_q find v(xcol.xc4.q) at=485n
meas tran w_b1_r4_qb find v(xcol.xc4.qb) at=485n
meas tran w_b1_r5_q find v(xcol.xc5.q) at=485n
meas tran w_b1_r5_qb find v(xcol.xc5.qb) at=485n
meas tran w_b1_r6_q find v(xcol.xc6.q) at=485n
meas tran w_b1_r6_qb find v(xcol.xc6.qb) at=485n
meas tran w_b1_r7_q find v(xcol.xc7.q) at=485n
meas tran w_b1_r7_qb find v(xcol.xc7.qb) at=485n
meas tran w_b1_r8_q find v(xcol.xc8.q) at=485n
meas tran w_b1_r8_qb find v(xcol.xc8.qb) at=485n
meas tran w_b1_r9_q find v(xcol.xc9.q) at=485n
meas tran w_b1_r9_qb find v(xcol.xc9.qb) at=485n
meas tran w_b1_r10_q find v(xcol.xc10.q) at=485n
meas tran w_b1_r10_qb find v(xcol.xc10.qb) at=485n
meas tran w_b1_r11_q find v(xcol.xc11.q) at=485n
meas tran w_b1_r11_qb find v(xcol.xc11.qb) at=485n
meas tran w_b1_r12_q find v(xcol.xc12.q) at=485n
meas tran w_b1_r12_qb find v(xcol.xc12.qb) at=485n
meas tran w_b1_r13_q find v(xcol.xc13.q) at=485n
meas tran w_b1_r13_qb find v(xcol.xc13.qb) at=485n
meas tran w_b1_r14_q find v(xcol.xc14.q) at=485n
meas tran w_b1_r14_qb find v(xcol.xc14.qb) at=485n
meas tran w_b1_r15_q find v(xcol.xc15.q) at=485n
meas tran w_b1_r15_qb find v(xcol.xc15.qb) at=485n
meas tran h_b1_r0_q find v(xcol.xc0.q) at=645n
meas tran h_b1_r0_qb find v(xcol.xc0.qb) at=645n
meas tran h_b1_r1_q find v(xcol.xc1.q) at=645n
meas tran h_b1_r1_qb find v(xcol.xc1.qb) at=645n
meas tran h_b1_r2_q find v(xcol.xc2.q) at=645n
meas tran h_b1_r2_qb find v(xcol.xc2.qb) at=645n
meas tran h_b1_r3_q find v(xcol.xc3.q) at=645n
meas tran h_b1_r3_qb find v(xcol.xc3.qb) at=645n
meas tran h_b1_r4_q find v(xcol.xc4.q) at=645n
meas tran h_b1_r4_qb find v(xcol.xc4.qb) at=645n
meas tran h_b1_r5_q find v(xcol.xc5.q) at=645n
meas tran h_b1_r5_qb find v(xcol.xc5.qb) at=645n
meas tran h_b1_r6_q find v(xcol.xc6.q) at=645n
meas tran h_b1_r6_qb find v(xcol.xc6.qb) at=645n
meas tran h_b1_r7_q find v(xcol.xc7.q) at=645n
meas tran h_b1_r7_qb find v(xcol.xc7.qb) at=645n
meas tran h_b1_r8_q find v(xcol.xc8.q) at=645n
meas tran h_b1_r8_qb find v(xcol.xc8.qb) at=645n
meas tran h_b1_r9_q find v(xcol.xc9.q) at=645n
meas tran h_b1_r9_qb find v(xcol.xc9.qb) at=645n
meas tran h_b1_r10_q find v(xcol.xc10.q) at=645n
meas tran h_b1_r10_qb find v(xcol.xc10.qb) at=645n
meas tran h_b1_r11_q find v(xcol.xc11.q) at=645n
meas tran h_b1_r11_qb find v(xcol.xc11.qb) at=645n
meas tran h_b1_r12_q find v(xcol.xc12.q) at=645n
meas tran h_b1_r12_qb find v(xcol.xc12.qb) at=645n
meas tran h_b1_r13_q find v(xcol.xc13.q) at=645n
meas tran h_b1_r13_qb find v(xcol.xc13.qb) at=645n
meas tran h_b1_r14_q find v(xcol.xc14.q) at=645n
meas tran h_b1_r14_qb find v(xcol.xc14.qb) at=645n
meas tran h_b1_r15_q find v(xcol.xc15.q) at=645n
meas tran h_b1_r15_qb find v(xcol.xc15.qb) at=645n
rusage all
.endc
.end
