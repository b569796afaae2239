Phase monitor bench, real refbuf, clkdrv, detector and monitor
* Written by bench/make_monitor_bench.py: change that script and rerun it, not this deck.

.param fb_shift=0

* supply
Vdd vdd 0 {vdd}
Ven pfd_en 0 {vdd}

* the logic's output stage for gate and clear
.subckt logic_driver in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends logic_driver

* the counters' last inverter on fb
.subckt fb_inverter in out vdd vss
XMn out in vss vss sg13_lv_nmos w=1u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends fb_inverter

* the pump's switch drivers on up, upb, dn and dnb
.subckt pump_inputs up upb dn dnb vdd vss
XMup_n up_gate up vss vss sg13_lv_nmos w=2u l=0.13u
XMup_p up_gate up vdd vdd sg13_lv_pmos w=4u l=0.13u
XMupb_n upb_gate upb vss vss sg13_lv_nmos w=3u l=0.13u
XMupb_p upb_gate upb vdd vdd sg13_lv_pmos w=2.7u l=0.13u
XMdn_n dn_gate dn vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdn_p dn_gate dn vdd vdd sg13_lv_pmos w=5u l=0.13u
XMdnb_n dnb_gate dnb vss vss sg13_lv_nmos w=1.5u l=0.13u
XMdnb_p dnb_gate dnb vdd vdd sg13_lv_pmos w=5u l=0.13u
Cup_gate up_gate vss 10f ; steering switch gates and wire
Cupb_gate upb_gate vss 10f
Cdn_gate dn_gate vss 10f
Cdnb_gate dnb_gate vss 10f
.ends pump_inputs

* reference from a 50 ohm source through refbuf and the detector driver
Vref_source ref_source 0 pwl(
+ 0.0p 0 1975.0p 0 2025.0p {vdd} 4475.0p {vdd} 4525.0p 0 6975.0p 0
+ 7025.0p {vdd} 9475.0p {vdd} 9525.0p 0 11975.0p 0 12025.0p {vdd} 14475.0p {vdd}
+ 14525.0p 0 16975.0p 0 17025.0p {vdd} 19475.0p {vdd} 19525.0p 0 21975.0p 0
+ 22025.0p {vdd} 24475.0p {vdd} 24525.0p 0 26975.0p 0 27025.0p {vdd} 29475.0p {vdd}
+ 29525.0p 0 31975.0p 0 32025.0p {vdd} 34475.0p {vdd} 34525.0p 0 36975.0p 0
+ 37025.0p {vdd} 39475.0p {vdd} 39525.0p 0 41975.0p 0 42025.0p {vdd} 44475.0p {vdd}
+ 44525.0p 0 46975.0p 0 47025.0p {vdd} 49475.0p {vdd} 49525.0p 0 51975.0p 0
+ 52025.0p {vdd} 54475.0p {vdd} 54525.0p 0 56975.0p 0 57025.0p {vdd} 59475.0p {vdd}
+ 59525.0p 0 61975.0p 0 62025.0p {vdd} 64475.0p {vdd} 64525.0p 0 66975.0p 0
+ 67025.0p {vdd} 69475.0p {vdd} 69525.0p 0 71975.0p 0 72025.0p {vdd} 74475.0p {vdd}
+ 74525.0p 0 76975.0p 0 77025.0p {vdd} 79475.0p {vdd} 79525.0p 0 81975.0p 0
+ 82025.0p {vdd} 84475.0p {vdd} 84525.0p 0 86975.0p 0 87025.0p {vdd} 89475.0p {vdd}
+ 89525.0p 0 91975.0p 0 92025.0p {vdd} 94475.0p {vdd} 94525.0p 0 96975.0p 0
+ 97025.0p {vdd} 99475.0p {vdd} 99525.0p 0 101975.0p 0 102025.0p {vdd} 104475.0p {vdd}
+ 104525.0p 0 106975.0p 0 107025.0p {vdd} 109475.0p {vdd} 109525.0p 0 111975.0p 0
+ 112025.0p {vdd} 114475.0p {vdd} 114525.0p 0 116975.0p 0 117025.0p {vdd} 119475.0p {vdd}
+ 119525.0p 0 121975.0p 0 122025.0p {vdd} 124475.0p {vdd} 124525.0p 0 126975.0p 0
+ 127025.0p {vdd} 129475.0p {vdd} 129525.0p 0 131975.0p 0 132025.0p {vdd} 134475.0p {vdd}
+ 134525.0p 0 136975.0p 0 137025.0p {vdd} 139475.0p {vdd} 139525.0p 0 141975.0p 0
+ 142025.0p {vdd} 144475.0p {vdd} 144525.0p 0 146975.0p 0 147025.0p {vdd} 149475.0p {vdd}
+ 149525.0p 0 151975.0p 0 152025.0p {vdd} 154475.0p {vdd} 154525.0p 0 156975.0p 0
+ 157025.0p {vdd} 159475.0p {vdd} 159525.0p 0 161975.0p 0 162025.0p {vdd} 164475.0p {vdd}
+ 164525.0p 0 166975.0p 0 167025.0p {vdd} 169475.0p {vdd} 169525.0p 0 171975.0p 0
+ 172025.0p {vdd} 174475.0p {vdd} 174525.0p 0 176975.0p 0 177025.0p {vdd} 179475.0p {vdd}
+ 179525.0p 0 181975.0p 0 182025.0p {vdd} 184475.0p {vdd} 184525.0p 0 186975.0p 0
+ 187025.0p {vdd} 189475.0p {vdd} 189525.0p 0 191975.0p 0 192025.0p {vdd} 194475.0p {vdd}
+ 194525.0p 0 196975.0p 0 197025.0p {vdd} 199475.0p {vdd} 199525.0p 0 201975.0p 0
+ 202025.0p {vdd} 204475.0p {vdd} 204525.0p 0 206975.0p 0 207025.0p {vdd} 209475.0p {vdd}
+ 209525.0p 0 211975.0p 0 212025.0p {vdd} 214475.0p {vdd} 214525.0p 0 216975.0p 0
+ 217025.0p {vdd} 219475.0p {vdd} 219525.0p 0 221975.0p 0 222025.0p {vdd} 224475.0p {vdd}
+ 224525.0p 0 226975.0p 0 227025.0p {vdd} 229475.0p {vdd} 229525.0p 0 231975.0p 0
+ 232025.0p {vdd} 234475.0p {vdd} 234525.0p 0 236975.0p 0 237025.0p {vdd} 239475.0p {vdd}
+ 239525.0p 0 241975.0p 0 242025.0p {vdd} 244475.0p {vdd} 244525.0p 0 246975.0p 0
+ 247025.0p {vdd} 249475.0p {vdd} 249525.0p 0 251975.0p 0 252025.0p {vdd} 254475.0p {vdd}
+ 254525.0p 0 256975.0p 0 257025.0p {vdd} 259475.0p {vdd} 259525.0p 0 261975.0p 0
+ 262025.0p {vdd} 264475.0p {vdd} 264525.0p 0 266975.0p 0 267025.0p {vdd} 269475.0p {vdd}
+ 269525.0p 0 271975.0p 0 272025.0p {vdd} 274475.0p {vdd} 274525.0p 0 276975.0p 0
+ 277025.0p {vdd} 279475.0p {vdd} 279525.0p 0 281975.0p 0 282025.0p {vdd} 284475.0p {vdd}
+ 284525.0p 0 286975.0p 0 287025.0p {vdd} 289475.0p {vdd} 289525.0p 0 291975.0p 0
+ 292025.0p {vdd} 294475.0p {vdd} 294525.0p 0 296975.0p 0 297025.0p {vdd} 299475.0p {vdd}
+ 299525.0p 0 301975.0p 0 302025.0p {vdd} 304475.0p {vdd} 304525.0p 0 306975.0p 0
+ 307025.0p {vdd} 309475.0p {vdd} 309525.0p 0 311975.0p 0 312025.0p {vdd} 314475.0p {vdd}
+ 314525.0p 0 316975.0p 0 317025.0p {vdd} 319475.0p {vdd} 319525.0p 0 321975.0p 0
+ 322025.0p {vdd} 324475.0p {vdd} 324525.0p 0 326975.0p 0 327025.0p {vdd} 329475.0p {vdd}
+ 329525.0p 0 331975.0p 0 332025.0p {vdd} 334475.0p {vdd} 334525.0p 0 336975.0p 0
+ 337025.0p {vdd} 339475.0p {vdd} 339525.0p 0 341975.0p 0 342025.0p {vdd} 344475.0p {vdd}
+ 344525.0p 0 346975.0p 0 347025.0p {vdd} 349475.0p {vdd} 349525.0p 0 351975.0p 0
+ 352025.0p {vdd} 354475.0p {vdd} 354525.0p 0 356975.0p 0 357025.0p {vdd} 359475.0p {vdd}
+ 359525.0p 0 361975.0p 0 362025.0p {vdd} 364475.0p {vdd} 364525.0p 0 366975.0p 0
+ 367025.0p {vdd} 369475.0p {vdd} 369525.0p 0 371975.0p 0 372025.0p {vdd} 374475.0p {vdd}
+ 374525.0p 0 376975.0p 0 377025.0p {vdd} 379475.0p {vdd} 379525.0p 0 381975.0p 0
+ 382025.0p {vdd} 384475.0p {vdd} 384525.0p 0 386975.0p 0 387025.0p {vdd} 389475.0p {vdd}
+ 389525.0p 0 391975.0p 0 392025.0p {vdd} 394475.0p {vdd} 394525.0p 0 396975.0p 0
+ 397025.0p {vdd} 399475.0p {vdd} 399525.0p 0 401975.0p 0 402025.0p {vdd} 404475.0p {vdd}
+ 404525.0p 0 406975.0p 0 407025.0p {vdd} 409475.0p {vdd} 409525.0p 0 411975.0p 0
+ 412025.0p {vdd} 414475.0p {vdd} 414525.0p 0 416975.0p 0 417025.0p {vdd} 419475.0p {vdd}
+ 419525.0p 0 421975.0p 0 422025.0p {vdd} 424475.0p {vdd} 424525.0p 0 426975.0p 0
+ 427025.0p {vdd} 429475.0p {vdd} 429525.0p 0 431975.0p 0 432025.0p {vdd} 434475.0p {vdd}
+ 434525.0p 0 436975.0p 0 437025.0p {vdd} 439475.0p {vdd} 439525.0p 0 441975.0p 0
+ 442025.0p {vdd} 444475.0p {vdd} 444525.0p 0 446975.0p 0 447025.0p {vdd} 449475.0p {vdd}
+ 449525.0p 0 451975.0p 0 452025.0p {vdd} 454475.0p {vdd} 454525.0p 0 456975.0p 0
+ 457025.0p {vdd} 459475.0p {vdd} 459525.0p 0 461975.0p 0 462025.0p {vdd} 464475.0p {vdd}
+ 464525.0p 0 466975.0p 0 467025.0p {vdd} 469475.0p {vdd} 469525.0p 0 471975.0p 0
+ 472025.0p {vdd} 474475.0p {vdd} 474525.0p 0 476975.0p 0 477025.0p {vdd} 479475.0p {vdd}
+ 479525.0p 0 481975.0p 0 482025.0p {vdd} 484475.0p {vdd} 484525.0p 0 486975.0p 0
+ 487025.0p {vdd} 489475.0p {vdd} 489525.0p 0 491975.0p 0 492025.0p {vdd} 494475.0p {vdd}
+ 494525.0p 0 496975.0p 0 497025.0p {vdd} 499475.0p {vdd} 499525.0p 0 501975.0p 0
+ 502025.0p {vdd} 504475.0p {vdd} 504525.0p 0 506975.0p 0 507025.0p {vdd} 509475.0p {vdd}
+ 509525.0p 0 511975.0p 0 512025.0p {vdd} 514475.0p {vdd} 514525.0p 0 516975.0p 0
+ 517025.0p {vdd} 519475.0p {vdd} 519525.0p 0 521975.0p 0 522025.0p {vdd} 524475.0p {vdd}
+ 524525.0p 0 526975.0p 0 527025.0p {vdd} 529475.0p {vdd} 529525.0p 0 531975.0p 0
+ 532025.0p {vdd} 534475.0p {vdd} 534525.0p 0 536975.0p 0 537025.0p {vdd} 539475.0p {vdd}
+ 539525.0p 0 541975.0p 0 542025.0p {vdd} 544475.0p {vdd} 544525.0p 0 546975.0p 0
+ 547025.0p {vdd} 549475.0p {vdd} 549525.0p 0 551975.0p 0 552025.0p {vdd} 554475.0p {vdd}
+ 554525.0p 0 556975.0p 0 557025.0p {vdd} 559475.0p {vdd} 559525.0p 0 561975.0p 0
+ 562025.0p {vdd} 564475.0p {vdd} 564525.0p 0 566975.0p 0 567025.0p {vdd} 569475.0p {vdd}
+ 569525.0p 0 571975.0p 0 572025.0p {vdd} 574475.0p {vdd} 574525.0p 0 576975.0p 0
+ 577025.0p {vdd} 579475.0p {vdd} 579525.0p 0 581975.0p 0 582025.0p {vdd} 584475.0p {vdd}
+ 584525.0p 0 586975.0p 0 587025.0p {vdd} 589475.0p {vdd} 589525.0p 0 591975.0p 0
+ 592025.0p {vdd} 594475.0p {vdd} 594525.0p 0 596975.0p 0 597025.0p {vdd} 599475.0p {vdd}
+ 599525.0p 0 601975.0p 0 602025.0p {vdd} 604475.0p {vdd} 604525.0p 0 606975.0p 0
+ 607025.0p {vdd} 609475.0p {vdd} 609525.0p 0 611975.0p 0 612025.0p {vdd} 614475.0p {vdd}
+ 614525.0p 0 616975.0p 0 617025.0p {vdd} 619475.0p {vdd} 619525.0p 0 621975.0p 0
+ 622025.0p {vdd} 624475.0p {vdd} 624525.0p 0 626975.0p 0 627025.0p {vdd} 629475.0p {vdd}
+ 629525.0p 0 631975.0p 0 632025.0p {vdd} 634475.0p {vdd} 634525.0p 0 636975.0p 0
+ 637025.0p {vdd} 639475.0p {vdd} 639525.0p 0 641975.0p 0 642025.0p {vdd} 644475.0p {vdd}
+ 644525.0p 0 646975.0p 0 647025.0p {vdd} 649475.0p {vdd} 649525.0p 0 651975.0p 0
+ 652025.0p {vdd} 654475.0p {vdd} 654525.0p 0 656975.0p 0 657025.0p {vdd} 659475.0p {vdd}
+ 659525.0p 0 661975.0p 0 662025.0p {vdd} 664475.0p {vdd} 664525.0p 0 666975.0p 0
+ 667025.0p {vdd} 669475.0p {vdd} 669525.0p 0 671975.0p 0 672025.0p {vdd} 674475.0p {vdd}
+ 674525.0p 0 676975.0p 0 677025.0p {vdd} 679475.0p {vdd} 679525.0p 0 681975.0p 0
+ 682025.0p {vdd} 684475.0p {vdd} 684525.0p 0 686975.0p 0 687025.0p {vdd} 689475.0p {vdd}
+ 689525.0p 0 691975.0p 0 692025.0p {vdd} 694475.0p {vdd} 694525.0p 0 696975.0p 0
+ 697025.0p {vdd} 699475.0p {vdd} 699525.0p 0 701975.0p 0 702025.0p {vdd} 704475.0p {vdd}
+ 704525.0p 0 706975.0p 0 707025.0p {vdd} 709475.0p {vdd} 709525.0p 0 711975.0p 0
+ 712025.0p {vdd} 714475.0p {vdd} 714525.0p 0 716975.0p 0 717025.0p {vdd} 719475.0p {vdd}
+ 719525.0p 0 721975.0p 0 722025.0p {vdd} 724475.0p {vdd} 724525.0p 0 726975.0p 0
+ 727025.0p {vdd} 729475.0p {vdd} 729525.0p 0 731975.0p 0 732025.0p {vdd} 734475.0p {vdd}
+ 734525.0p 0 736975.0p 0 737025.0p {vdd} 739475.0p {vdd} 739525.0p 0 741975.0p 0
+ 742025.0p {vdd} 744475.0p {vdd} 744525.0p 0 746975.0p 0 747025.0p {vdd} 749475.0p {vdd}
+ 749525.0p 0 751975.0p 0 752025.0p {vdd} 754475.0p {vdd} 754525.0p 0 756975.0p 0
+ 757025.0p {vdd} 759475.0p {vdd} 759525.0p 0 761975.0p 0 762025.0p {vdd} 764475.0p {vdd}
+ 764525.0p 0 766975.0p 0 767025.0p {vdd} 769475.0p {vdd} 769525.0p 0 771975.0p 0
+ 772025.0p {vdd} 774475.0p {vdd} 774525.0p 0 776975.0p 0 777025.0p {vdd} 779475.0p {vdd}
+ 779525.0p 0 781975.0p 0 782025.0p {vdd} 784475.0p {vdd} 784525.0p 0 786975.0p 0
+ 787025.0p {vdd} 789475.0p {vdd} 789525.0p 0 791975.0p 0 792025.0p {vdd} 794475.0p {vdd}
+ 794525.0p 0 796975.0p 0 797025.0p {vdd} 799475.0p {vdd} 799525.0p 0 801975.0p 0
+ 802025.0p {vdd} 804475.0p {vdd} 804525.0p 0 806975.0p 0 807025.0p {vdd} 809475.0p {vdd}
+ 809525.0p 0 811975.0p 0 812025.0p {vdd} 814475.0p {vdd} 814525.0p 0 816975.0p 0
+ 817025.0p {vdd} 819475.0p {vdd} 819525.0p 0 821975.0p 0 822025.0p {vdd} 824475.0p {vdd}
+ 824525.0p 0 826975.0p 0 827025.0p {vdd} 829475.0p {vdd} 829525.0p 0 831975.0p 0
+ 832025.0p {vdd} 834475.0p {vdd} 834525.0p 0 836975.0p 0 837025.0p {vdd} 839475.0p {vdd}
+ 839525.0p 0 841975.0p 0 842025.0p {vdd} 844475.0p {vdd} 844525.0p 0 846975.0p 0
+ 847025.0p {vdd} 849475.0p {vdd} 849525.0p 0 851975.0p 0 852025.0p {vdd} 854475.0p {vdd}
+ 854525.0p 0 856975.0p 0 857025.0p {vdd} 859475.0p {vdd} 859525.0p 0 861975.0p 0
+ 862025.0p {vdd} 864475.0p {vdd} 864525.0p 0
+ )
Rref_source ref_source ref_in 50
Xrefbuf ref_in ref_pre clk_logic vdd 0 refbuf
Xrefdrv ref_pre ref vdd 0 clkdrv
Cload_clk_logic clk_logic 0 5f ; logic clock input

* feedback from a TSPC output stage through the counters' last inverter and the detector driver
Vfb_source fb_source 0 pwl(
+ 0.0p {vdd} {1975.0p+fb_shift} {vdd} {2025.0p+fb_shift} 0 {4475.0p+fb_shift} 0 {4525.0p+fb_shift} {vdd} {6975.0p+fb_shift} {vdd}
+ {7025.0p+fb_shift} 0 {9475.0p+fb_shift} 0 {9525.0p+fb_shift} {vdd} {11975.0p+fb_shift} {vdd} {12025.0p+fb_shift} 0 {14475.0p+fb_shift} 0
+ {14525.0p+fb_shift} {vdd} {17025.0p+fb_shift} {vdd} {17075.0p+fb_shift} 0 {19525.0p+fb_shift} 0 {19575.0p+fb_shift} {vdd} {22035.0p+fb_shift} {vdd}
+ {22085.0p+fb_shift} 0 {24535.0p+fb_shift} 0 {24585.0p+fb_shift} {vdd} {27045.0p+fb_shift} {vdd} {27095.0p+fb_shift} 0 {29545.0p+fb_shift} 0
+ {29595.0p+fb_shift} {vdd} {32055.0p+fb_shift} {vdd} {32105.0p+fb_shift} 0 {34555.0p+fb_shift} 0 {34605.0p+fb_shift} {vdd} {37065.0p+fb_shift} {vdd}
+ {37115.0p+fb_shift} 0 {39565.0p+fb_shift} 0 {39615.0p+fb_shift} {vdd} {42075.0p+fb_shift} {vdd} {42125.0p+fb_shift} 0 {44575.0p+fb_shift} 0
+ {44625.0p+fb_shift} {vdd} {47085.0p+fb_shift} {vdd} {47135.0p+fb_shift} 0 {49585.0p+fb_shift} 0 {49635.0p+fb_shift} {vdd} {52095.0p+fb_shift} {vdd}
+ {52145.0p+fb_shift} 0 {54595.0p+fb_shift} 0 {54645.0p+fb_shift} {vdd} {57105.0p+fb_shift} {vdd} {57155.0p+fb_shift} 0 {59605.0p+fb_shift} 0
+ {59655.0p+fb_shift} {vdd} {62115.0p+fb_shift} {vdd} {62165.0p+fb_shift} 0 {64615.0p+fb_shift} 0 {64665.0p+fb_shift} {vdd} {67125.0p+fb_shift} {vdd}
+ {67175.0p+fb_shift} 0 {69625.0p+fb_shift} 0 {69675.0p+fb_shift} {vdd} {72135.0p+fb_shift} {vdd} {72185.0p+fb_shift} 0 {74635.0p+fb_shift} 0
+ {74685.0p+fb_shift} {vdd} {77145.0p+fb_shift} {vdd} {77195.0p+fb_shift} 0 {79645.0p+fb_shift} 0 {79695.0p+fb_shift} {vdd} {82155.0p+fb_shift} {vdd}
+ {82205.0p+fb_shift} 0 {84655.0p+fb_shift} 0 {84705.0p+fb_shift} {vdd} {87165.0p+fb_shift} {vdd} {87215.0p+fb_shift} 0 {89665.0p+fb_shift} 0
+ {89715.0p+fb_shift} {vdd} {92175.0p+fb_shift} {vdd} {92225.0p+fb_shift} 0 {94675.0p+fb_shift} 0 {94725.0p+fb_shift} {vdd} {97185.0p+fb_shift} {vdd}
+ {97235.0p+fb_shift} 0 {99685.0p+fb_shift} 0 {99735.0p+fb_shift} {vdd} {102195.0p+fb_shift} {vdd} {102245.0p+fb_shift} 0 {104695.0p+fb_shift} 0
+ {104745.0p+fb_shift} {vdd} {107205.0p+fb_shift} {vdd} {107255.0p+fb_shift} 0 {109705.0p+fb_shift} 0 {109755.0p+fb_shift} {vdd} {112215.0p+fb_shift} {vdd}
+ {112265.0p+fb_shift} 0 {114715.0p+fb_shift} 0 {114765.0p+fb_shift} {vdd} {117225.0p+fb_shift} {vdd} {117275.0p+fb_shift} 0 {119575.0p+fb_shift} 0
+ {119625.0p+fb_shift} {vdd} {121925.0p+fb_shift} {vdd} {121975.0p+fb_shift} 0 {124420.0p+fb_shift} 0 {124470.0p+fb_shift} {vdd} {126915.0p+fb_shift} {vdd}
+ {126965.0p+fb_shift} 0 {129410.0p+fb_shift} 0 {129460.0p+fb_shift} {vdd} {131905.0p+fb_shift} {vdd} {131955.0p+fb_shift} 0 {134400.0p+fb_shift} 0
+ {134450.0p+fb_shift} {vdd} {136895.0p+fb_shift} {vdd} {136945.0p+fb_shift} 0 {139390.0p+fb_shift} 0 {139440.0p+fb_shift} {vdd} {141885.0p+fb_shift} {vdd}
+ {141935.0p+fb_shift} 0 {144380.0p+fb_shift} 0 {144430.0p+fb_shift} {vdd} {146875.0p+fb_shift} {vdd} {146925.0p+fb_shift} 0 {149370.0p+fb_shift} 0
+ {149420.0p+fb_shift} {vdd} {151865.0p+fb_shift} {vdd} {151915.0p+fb_shift} 0 {154360.0p+fb_shift} 0 {154410.0p+fb_shift} {vdd} {156855.0p+fb_shift} {vdd}
+ {156905.0p+fb_shift} 0 {159350.0p+fb_shift} 0 {159400.0p+fb_shift} {vdd} {161845.0p+fb_shift} {vdd} {161895.0p+fb_shift} 0 {164340.0p+fb_shift} 0
+ {164390.0p+fb_shift} {vdd} {166835.0p+fb_shift} {vdd} {166885.0p+fb_shift} 0 {169330.0p+fb_shift} 0 {169380.0p+fb_shift} {vdd} {171825.0p+fb_shift} {vdd}
+ {171875.0p+fb_shift} 0 {174320.0p+fb_shift} 0 {174370.0p+fb_shift} {vdd} {176815.0p+fb_shift} {vdd} {176865.0p+fb_shift} 0 {179310.0p+fb_shift} 0
+ {179360.0p+fb_shift} {vdd} {181805.0p+fb_shift} {vdd} {181855.0p+fb_shift} 0 {184300.0p+fb_shift} 0 {184350.0p+fb_shift} {vdd} {186795.0p+fb_shift} {vdd}
+ {186845.0p+fb_shift} 0 {189290.0p+fb_shift} 0 {189340.0p+fb_shift} {vdd} {191785.0p+fb_shift} {vdd} {191835.0p+fb_shift} 0 {194280.0p+fb_shift} 0
+ {194330.0p+fb_shift} {vdd} {196775.0p+fb_shift} {vdd} {196825.0p+fb_shift} 0 {199270.0p+fb_shift} 0 {199320.0p+fb_shift} {vdd} {201765.0p+fb_shift} {vdd}
+ {201815.0p+fb_shift} 0 {204260.0p+fb_shift} 0 {204310.0p+fb_shift} {vdd} {206755.0p+fb_shift} {vdd} {206805.0p+fb_shift} 0 {209250.0p+fb_shift} 0
+ {209300.0p+fb_shift} {vdd} {211745.0p+fb_shift} {vdd} {211795.0p+fb_shift} 0 {214240.0p+fb_shift} 0 {214290.0p+fb_shift} {vdd} {216735.0p+fb_shift} {vdd}
+ {216785.0p+fb_shift} 0 {219230.0p+fb_shift} 0 {219280.0p+fb_shift} {vdd} {221725.0p+fb_shift} {vdd} {221775.0p+fb_shift} 0 {224225.0p+fb_shift} 0
+ {224275.0p+fb_shift} {vdd} {227025.0p+fb_shift} {vdd} {227075.0p+fb_shift} 0 {229525.0p+fb_shift} 0 {229575.0p+fb_shift} {vdd} {232025.0p+fb_shift} {vdd}
+ {232075.0p+fb_shift} 0 {234525.0p+fb_shift} 0 {234575.0p+fb_shift} {vdd} {237025.0p+fb_shift} {vdd} {237075.0p+fb_shift} 0 {239525.0p+fb_shift} 0
+ {239575.0p+fb_shift} {vdd} {242025.0p+fb_shift} {vdd} {242075.0p+fb_shift} 0 {244525.0p+fb_shift} 0 {244575.0p+fb_shift} {vdd} {247025.0p+fb_shift} {vdd}
+ {247075.0p+fb_shift} 0 {249525.0p+fb_shift} 0 {249575.0p+fb_shift} {vdd} {252025.0p+fb_shift} {vdd} {252075.0p+fb_shift} 0 {254525.0p+fb_shift} 0
+ {254575.0p+fb_shift} {vdd} {257025.0p+fb_shift} {vdd} {257075.0p+fb_shift} 0 {259525.0p+fb_shift} 0 {259575.0p+fb_shift} {vdd} {262025.0p+fb_shift} {vdd}
+ {262075.0p+fb_shift} 0 {264475.0p+fb_shift} 0 {264525.0p+fb_shift} {vdd} {266925.0p+fb_shift} {vdd} {266975.0p+fb_shift} 0 {269425.0p+fb_shift} 0
+ {269475.0p+fb_shift} {vdd} {271925.0p+fb_shift} {vdd} {271975.0p+fb_shift} 0 {274425.0p+fb_shift} 0 {274475.0p+fb_shift} {vdd} {276925.0p+fb_shift} {vdd}
+ {276975.0p+fb_shift} 0 {279425.0p+fb_shift} 0 {279475.0p+fb_shift} {vdd} {281925.0p+fb_shift} {vdd} {281975.0p+fb_shift} 0 {284425.0p+fb_shift} 0
+ {284475.0p+fb_shift} {vdd} {286925.0p+fb_shift} {vdd} {286975.0p+fb_shift} 0 {289425.0p+fb_shift} 0 {289475.0p+fb_shift} {vdd} {291925.0p+fb_shift} {vdd}
+ {291975.0p+fb_shift} 0 {294425.0p+fb_shift} 0 {294475.0p+fb_shift} {vdd} {296925.0p+fb_shift} {vdd} {296975.0p+fb_shift} 0 {299425.0p+fb_shift} 0
+ {299475.0p+fb_shift} {vdd} {301925.0p+fb_shift} {vdd} {301975.0p+fb_shift} 0 {304425.0p+fb_shift} 0 {304475.0p+fb_shift} {vdd} {307225.0p+fb_shift} {vdd}
+ {307275.0p+fb_shift} 0 {309725.0p+fb_shift} 0 {309775.0p+fb_shift} {vdd} {312225.0p+fb_shift} {vdd} {312275.0p+fb_shift} 0 {314725.0p+fb_shift} 0
+ {314775.0p+fb_shift} {vdd} {317225.0p+fb_shift} {vdd} {317275.0p+fb_shift} 0 {319725.0p+fb_shift} 0 {319775.0p+fb_shift} {vdd} {322225.0p+fb_shift} {vdd}
+ {322275.0p+fb_shift} 0 {324725.0p+fb_shift} 0 {324775.0p+fb_shift} {vdd} {327225.0p+fb_shift} {vdd} {327275.0p+fb_shift} 0 {329725.0p+fb_shift} 0
+ {329775.0p+fb_shift} {vdd} {332225.0p+fb_shift} {vdd} {332275.0p+fb_shift} 0 {334725.0p+fb_shift} 0 {334775.0p+fb_shift} {vdd} {337225.0p+fb_shift} {vdd}
+ {337275.0p+fb_shift} 0 {339725.0p+fb_shift} 0 {339775.0p+fb_shift} {vdd} {342225.0p+fb_shift} {vdd} {342275.0p+fb_shift} 0 {344475.0p+fb_shift} 0
+ {344525.0p+fb_shift} {vdd} {346725.0p+fb_shift} {vdd} {346775.0p+fb_shift} 0 {349225.0p+fb_shift} 0 {349275.0p+fb_shift} {vdd} {351725.0p+fb_shift} {vdd}
+ {351775.0p+fb_shift} 0 {354225.0p+fb_shift} 0 {354275.0p+fb_shift} {vdd} {356725.0p+fb_shift} {vdd} {356775.0p+fb_shift} 0 {359225.0p+fb_shift} 0
+ {359275.0p+fb_shift} {vdd} {361725.0p+fb_shift} {vdd} {361775.0p+fb_shift} 0 {364225.0p+fb_shift} 0 {364275.0p+fb_shift} {vdd} {366725.0p+fb_shift} {vdd}
+ {366775.0p+fb_shift} 0 {369225.0p+fb_shift} 0 {369275.0p+fb_shift} {vdd} {371725.0p+fb_shift} {vdd} {371775.0p+fb_shift} 0 {374225.0p+fb_shift} 0
+ {374275.0p+fb_shift} {vdd} {376725.0p+fb_shift} {vdd} {376775.0p+fb_shift} 0 {379225.0p+fb_shift} 0 {379275.0p+fb_shift} {vdd} {381725.0p+fb_shift} {vdd}
+ {381775.0p+fb_shift} 0 {384225.0p+fb_shift} 0 {384275.0p+fb_shift} {vdd} {387025.0p+fb_shift} {vdd} {387075.0p+fb_shift} 0 {389525.0p+fb_shift} 0
+ {389575.0p+fb_shift} {vdd} {392025.0p+fb_shift} {vdd} {392075.0p+fb_shift} 0 {394525.0p+fb_shift} 0 {394575.0p+fb_shift} {vdd} {397025.0p+fb_shift} {vdd}
+ {397075.0p+fb_shift} 0 {399525.0p+fb_shift} 0 {399575.0p+fb_shift} {vdd} {402025.0p+fb_shift} {vdd} {402075.0p+fb_shift} 0 {404525.0p+fb_shift} 0
+ {404575.0p+fb_shift} {vdd} {407025.0p+fb_shift} {vdd} {407075.0p+fb_shift} 0 {409525.0p+fb_shift} 0 {409575.0p+fb_shift} {vdd} {412025.0p+fb_shift} {vdd}
+ {412075.0p+fb_shift} 0 {414525.0p+fb_shift} 0 {414575.0p+fb_shift} {vdd} {417025.0p+fb_shift} {vdd} {417075.0p+fb_shift} 0 {419525.0p+fb_shift} 0
+ {419575.0p+fb_shift} {vdd} {422025.0p+fb_shift} {vdd} {422075.0p+fb_shift} 0 {424475.0p+fb_shift} 0 {424525.0p+fb_shift} {vdd} {426925.0p+fb_shift} {vdd}
+ {426975.0p+fb_shift} 0 {429425.0p+fb_shift} 0 {429475.0p+fb_shift} {vdd} {431925.0p+fb_shift} {vdd} {431975.0p+fb_shift} 0 {434425.0p+fb_shift} 0
+ {434475.0p+fb_shift} {vdd} {436925.0p+fb_shift} {vdd} {436975.0p+fb_shift} 0 {439425.0p+fb_shift} 0 {439475.0p+fb_shift} {vdd} {441925.0p+fb_shift} {vdd}
+ {441975.0p+fb_shift} 0 {444425.0p+fb_shift} 0 {444475.0p+fb_shift} {vdd} {446925.0p+fb_shift} {vdd} {446975.0p+fb_shift} 0 {449425.0p+fb_shift} 0
+ {449475.0p+fb_shift} {vdd} {451925.0p+fb_shift} {vdd} {451975.0p+fb_shift} 0 {454425.0p+fb_shift} 0 {454475.0p+fb_shift} {vdd} {456925.0p+fb_shift} {vdd}
+ {456975.0p+fb_shift} 0 {459425.0p+fb_shift} 0 {459475.0p+fb_shift} {vdd} {461925.0p+fb_shift} {vdd} {461975.0p+fb_shift} 0 {464425.0p+fb_shift} 0
+ {464475.0p+fb_shift} {vdd} {467225.0p+fb_shift} {vdd} {467275.0p+fb_shift} 0 {469725.0p+fb_shift} 0 {469775.0p+fb_shift} {vdd} {472225.0p+fb_shift} {vdd}
+ {472275.0p+fb_shift} 0 {474725.0p+fb_shift} 0 {474775.0p+fb_shift} {vdd} {477225.0p+fb_shift} {vdd} {477275.0p+fb_shift} 0 {479725.0p+fb_shift} 0
+ {479775.0p+fb_shift} {vdd} {482225.0p+fb_shift} {vdd} {482275.0p+fb_shift} 0 {484725.0p+fb_shift} 0 {484775.0p+fb_shift} {vdd} {487225.0p+fb_shift} {vdd}
+ {487275.0p+fb_shift} 0 {489725.0p+fb_shift} 0 {489775.0p+fb_shift} {vdd} {492225.0p+fb_shift} {vdd} {492275.0p+fb_shift} 0 {494725.0p+fb_shift} 0
+ {494775.0p+fb_shift} {vdd} {497225.0p+fb_shift} {vdd} {497275.0p+fb_shift} 0 {499725.0p+fb_shift} 0 {499775.0p+fb_shift} {vdd} {502225.0p+fb_shift} {vdd}
+ {502275.0p+fb_shift} 0 {504475.0p+fb_shift} 0 {504525.0p+fb_shift} {vdd} {506725.0p+fb_shift} {vdd} {506775.0p+fb_shift} 0 {509225.0p+fb_shift} 0
+ {509275.0p+fb_shift} {vdd} {511725.0p+fb_shift} {vdd} {511775.0p+fb_shift} 0 {514225.0p+fb_shift} 0 {514275.0p+fb_shift} {vdd} {516725.0p+fb_shift} {vdd}
+ {516775.0p+fb_shift} 0 {519225.0p+fb_shift} 0 {519275.0p+fb_shift} {vdd} {521725.0p+fb_shift} {vdd} {521775.0p+fb_shift} 0 {524225.0p+fb_shift} 0
+ {524275.0p+fb_shift} {vdd} {526725.0p+fb_shift} {vdd} {526775.0p+fb_shift} 0 {529225.0p+fb_shift} 0 {529275.0p+fb_shift} {vdd} {531725.0p+fb_shift} {vdd}
+ {531775.0p+fb_shift} 0 {534225.0p+fb_shift} 0 {534275.0p+fb_shift} {vdd} {536725.0p+fb_shift} {vdd} {536775.0p+fb_shift} 0 {539225.0p+fb_shift} 0
+ {539275.0p+fb_shift} {vdd} {541725.0p+fb_shift} {vdd} {541775.0p+fb_shift} 0 {544225.0p+fb_shift} 0 {544275.0p+fb_shift} {vdd} {546985.0p+fb_shift} {vdd}
+ {547035.0p+fb_shift} 0 {549485.0p+fb_shift} 0 {549535.0p+fb_shift} {vdd} {551985.0p+fb_shift} {vdd} {552035.0p+fb_shift} 0 {554485.0p+fb_shift} 0
+ {554535.0p+fb_shift} {vdd} {556985.0p+fb_shift} {vdd} {557035.0p+fb_shift} 0 {559485.0p+fb_shift} 0 {559535.0p+fb_shift} {vdd} {561985.0p+fb_shift} {vdd}
+ {562035.0p+fb_shift} 0 {564485.0p+fb_shift} 0 {564535.0p+fb_shift} {vdd} {579675.0p+fb_shift} {vdd} {579725.0p+fb_shift} 0 {582175.0p+fb_shift} 0
+ {582225.0p+fb_shift} {vdd} {584675.0p+fb_shift} {vdd} {584725.0p+fb_shift} 0 {587175.0p+fb_shift} 0 {587225.0p+fb_shift} {vdd} {589675.0p+fb_shift} {vdd}
+ {589725.0p+fb_shift} 0 {592175.0p+fb_shift} 0 {592225.0p+fb_shift} {vdd} {594675.0p+fb_shift} {vdd} {594725.0p+fb_shift} 0 {597175.0p+fb_shift} 0
+ {597225.0p+fb_shift} {vdd} {599675.0p+fb_shift} {vdd} {599725.0p+fb_shift} 0 {602175.0p+fb_shift} 0 {602225.0p+fb_shift} {vdd} {604675.0p+fb_shift} {vdd}
+ {604725.0p+fb_shift} 0 {607175.0p+fb_shift} 0 {607225.0p+fb_shift} {vdd} {609675.0p+fb_shift} {vdd} {609725.0p+fb_shift} 0 {612175.0p+fb_shift} 0
+ {612225.0p+fb_shift} {vdd} {614675.0p+fb_shift} {vdd} {614725.0p+fb_shift} 0 {617175.0p+fb_shift} 0 {617225.0p+fb_shift} {vdd} {619675.0p+fb_shift} {vdd}
+ {619725.0p+fb_shift} 0 {622175.0p+fb_shift} 0 {622225.0p+fb_shift} {vdd} {624675.0p+fb_shift} {vdd} {624725.0p+fb_shift} 0 {627175.0p+fb_shift} 0
+ {627225.0p+fb_shift} {vdd} {629675.0p+fb_shift} {vdd} {629725.0p+fb_shift} 0 {632175.0p+fb_shift} 0 {632225.0p+fb_shift} {vdd} {634675.0p+fb_shift} {vdd}
+ {634725.0p+fb_shift} 0 {637175.0p+fb_shift} 0 {637225.0p+fb_shift} {vdd} {639675.0p+fb_shift} {vdd} {639725.0p+fb_shift} 0 {642175.0p+fb_shift} 0
+ {642225.0p+fb_shift} {vdd} {644675.0p+fb_shift} {vdd} {644725.0p+fb_shift} 0 {647175.0p+fb_shift} 0 {647225.0p+fb_shift} {vdd} {649675.0p+fb_shift} {vdd}
+ {649725.0p+fb_shift} 0 {652175.0p+fb_shift} 0 {652225.0p+fb_shift} {vdd} {654675.0p+fb_shift} {vdd} {654725.0p+fb_shift} 0 {657175.0p+fb_shift} 0
+ {657225.0p+fb_shift} {vdd} {659675.0p+fb_shift} {vdd} {659725.0p+fb_shift} 0 {662175.0p+fb_shift} 0 {662225.0p+fb_shift} {vdd} {664675.0p+fb_shift} {vdd}
+ {664725.0p+fb_shift} 0 {667175.0p+fb_shift} 0 {667225.0p+fb_shift} {vdd} {669675.0p+fb_shift} {vdd} {669725.0p+fb_shift} 0 {672175.0p+fb_shift} 0
+ {672225.0p+fb_shift} {vdd} {674675.0p+fb_shift} {vdd} {674725.0p+fb_shift} 0 {677175.0p+fb_shift} 0 {677225.0p+fb_shift} {vdd} {679675.0p+fb_shift} {vdd}
+ {679725.0p+fb_shift} 0 {682175.0p+fb_shift} 0 {682225.0p+fb_shift} {vdd} {684675.0p+fb_shift} {vdd} {684725.0p+fb_shift} 0 {687175.0p+fb_shift} 0
+ {687225.0p+fb_shift} {vdd} {689675.0p+fb_shift} {vdd} {689725.0p+fb_shift} 0 {692175.0p+fb_shift} 0 {692225.0p+fb_shift} {vdd} {694675.0p+fb_shift} {vdd}
+ {694725.0p+fb_shift} 0 {697175.0p+fb_shift} 0 {697225.0p+fb_shift} {vdd} {699675.0p+fb_shift} {vdd} {699725.0p+fb_shift} 0 {702175.0p+fb_shift} 0
+ {702225.0p+fb_shift} {vdd} {704675.0p+fb_shift} {vdd} {704725.0p+fb_shift} 0 {707175.0p+fb_shift} 0 {707225.0p+fb_shift} {vdd} {709675.0p+fb_shift} {vdd}
+ {709725.0p+fb_shift} 0 {712175.0p+fb_shift} 0 {712225.0p+fb_shift} {vdd} {714675.0p+fb_shift} {vdd} {714725.0p+fb_shift} 0 {717175.0p+fb_shift} 0
+ {717225.0p+fb_shift} {vdd} {719675.0p+fb_shift} {vdd} {719725.0p+fb_shift} 0 {722175.0p+fb_shift} 0 {722225.0p+fb_shift} {vdd} {724675.0p+fb_shift} {vdd}
+ {724725.0p+fb_shift} 0 {727175.0p+fb_shift} 0 {727225.0p+fb_shift} {vdd} {729675.0p+fb_shift} {vdd} {729725.0p+fb_shift} 0 {732175.0p+fb_shift} 0
+ {732225.0p+fb_shift} {vdd} {734675.0p+fb_shift} {vdd} {734725.0p+fb_shift} 0 {737175.0p+fb_shift} 0 {737225.0p+fb_shift} {vdd} {739675.0p+fb_shift} {vdd}
+ {739725.0p+fb_shift} 0 {742175.0p+fb_shift} 0 {742225.0p+fb_shift} {vdd} {744675.0p+fb_shift} {vdd} {744725.0p+fb_shift} 0 {747175.0p+fb_shift} 0
+ {747225.0p+fb_shift} {vdd} {749675.0p+fb_shift} {vdd} {749725.0p+fb_shift} 0 {752175.0p+fb_shift} 0 {752225.0p+fb_shift} {vdd} {754675.0p+fb_shift} {vdd}
+ {754725.0p+fb_shift} 0 {757175.0p+fb_shift} 0 {757225.0p+fb_shift} {vdd} {759675.0p+fb_shift} {vdd} {759725.0p+fb_shift} 0 {762175.0p+fb_shift} 0
+ {762225.0p+fb_shift} {vdd} {764675.0p+fb_shift} {vdd} {764725.0p+fb_shift} 0 {767175.0p+fb_shift} 0 {767225.0p+fb_shift} {vdd} {769675.0p+fb_shift} {vdd}
+ {769725.0p+fb_shift} 0 {772175.0p+fb_shift} 0 {772225.0p+fb_shift} {vdd} {774675.0p+fb_shift} {vdd} {774725.0p+fb_shift} 0 {777175.0p+fb_shift} 0
+ {777225.0p+fb_shift} {vdd} {779675.0p+fb_shift} {vdd} {779725.0p+fb_shift} 0 {782175.0p+fb_shift} 0 {782225.0p+fb_shift} {vdd} {784675.0p+fb_shift} {vdd}
+ {784725.0p+fb_shift} 0 {787175.0p+fb_shift} 0 {787225.0p+fb_shift} {vdd} {789675.0p+fb_shift} {vdd} {789725.0p+fb_shift} 0 {792175.0p+fb_shift} 0
+ {792225.0p+fb_shift} {vdd} {794675.0p+fb_shift} {vdd} {794725.0p+fb_shift} 0 {797175.0p+fb_shift} 0 {797225.0p+fb_shift} {vdd} {799675.0p+fb_shift} {vdd}
+ {799725.0p+fb_shift} 0 {802175.0p+fb_shift} 0 {802225.0p+fb_shift} {vdd} {804675.0p+fb_shift} {vdd} {804725.0p+fb_shift} 0 {807175.0p+fb_shift} 0
+ {807225.0p+fb_shift} {vdd} {809675.0p+fb_shift} {vdd} {809725.0p+fb_shift} 0 {812175.0p+fb_shift} 0 {812225.0p+fb_shift} {vdd} {814675.0p+fb_shift} {vdd}
+ {814725.0p+fb_shift} 0 {817175.0p+fb_shift} 0 {817225.0p+fb_shift} {vdd} {819675.0p+fb_shift} {vdd} {819725.0p+fb_shift} 0 {822175.0p+fb_shift} 0
+ {822225.0p+fb_shift} {vdd} {824675.0p+fb_shift} {vdd} {824725.0p+fb_shift} 0 {827175.0p+fb_shift} 0 {827225.0p+fb_shift} {vdd} {829675.0p+fb_shift} {vdd}
+ {829725.0p+fb_shift} 0 {832175.0p+fb_shift} 0 {832225.0p+fb_shift} {vdd} {834675.0p+fb_shift} {vdd} {834725.0p+fb_shift} 0 {837175.0p+fb_shift} 0
+ {837225.0p+fb_shift} {vdd} {839675.0p+fb_shift} {vdd} {839725.0p+fb_shift} 0 {842175.0p+fb_shift} 0 {842225.0p+fb_shift} {vdd} {844675.0p+fb_shift} {vdd}
+ {844725.0p+fb_shift} 0 {847175.0p+fb_shift} 0 {847225.0p+fb_shift} {vdd} {849675.0p+fb_shift} {vdd} {849725.0p+fb_shift} 0 {851830.2p+fb_shift} 0
+ {851880.2p+fb_shift} {vdd} {853985.3p+fb_shift} {vdd} {854035.3p+fb_shift} 0 {856140.5p+fb_shift} 0 {856190.5p+fb_shift} {vdd} {858295.7p+fb_shift} {vdd}
+ {858345.7p+fb_shift} 0 {860450.9p+fb_shift} 0 {860500.9p+fb_shift} {vdd} {862606.0p+fb_shift} {vdd} {862656.0p+fb_shift} 0 {864761.2p+fb_shift} 0
+ {864811.2p+fb_shift} {vdd} {866916.4p+fb_shift} {vdd} {866966.4p+fb_shift} 0 {869071.6p+fb_shift} 0 {869121.6p+fb_shift} {vdd} {871226.7p+fb_shift} {vdd}
+ {871276.7p+fb_shift} 0 {873381.9p+fb_shift} 0 {873431.9p+fb_shift} {vdd} {875537.1p+fb_shift} {vdd} {875587.1p+fb_shift} 0 {877692.2p+fb_shift} 0
+ {877742.2p+fb_shift} {vdd} {879847.4p+fb_shift} {vdd} {879897.4p+fb_shift} 0 {882002.6p+fb_shift} 0 {882052.6p+fb_shift} {vdd} {884157.8p+fb_shift} {vdd}
+ {884207.8p+fb_shift} 0 {886312.9p+fb_shift} 0 {886362.9p+fb_shift} {vdd} {888468.1p+fb_shift} {vdd} {888518.1p+fb_shift} 0 {890623.3p+fb_shift} 0
+ {890673.3p+fb_shift} {vdd} {892778.4p+fb_shift} {vdd} {892828.4p+fb_shift} 0 {894933.6p+fb_shift} 0 {894983.6p+fb_shift} {vdd} {897088.8p+fb_shift} {vdd}
+ {897138.8p+fb_shift} 0 {899244.0p+fb_shift} 0 {899294.0p+fb_shift} {vdd} {901399.1p+fb_shift} {vdd} {901449.1p+fb_shift} 0 {903554.3p+fb_shift} 0
+ {903604.3p+fb_shift} {vdd} {905709.5p+fb_shift} {vdd} {905759.5p+fb_shift} 0 {907864.7p+fb_shift} 0 {907914.7p+fb_shift} {vdd} {910019.8p+fb_shift} {vdd}
+ {910069.8p+fb_shift} 0 {912175.0p+fb_shift} 0 {912225.0p+fb_shift} {vdd} {914330.2p+fb_shift} {vdd} {914380.2p+fb_shift} 0 {916485.3p+fb_shift} 0
+ {916535.3p+fb_shift} {vdd} {918640.5p+fb_shift} {vdd} {918690.5p+fb_shift} 0 {920795.7p+fb_shift} 0 {920845.7p+fb_shift} {vdd} {922950.9p+fb_shift} {vdd}
+ {923000.9p+fb_shift} 0 {925106.0p+fb_shift} 0 {925156.0p+fb_shift} {vdd} {927261.2p+fb_shift} {vdd} {927311.2p+fb_shift} 0 {929416.4p+fb_shift} 0
+ {929466.4p+fb_shift} {vdd} {931571.6p+fb_shift} {vdd} {931621.6p+fb_shift} 0 {933726.7p+fb_shift} 0 {933776.7p+fb_shift} {vdd} {935881.9p+fb_shift} {vdd}
+ {935931.9p+fb_shift} 0 {938037.1p+fb_shift} 0 {938087.1p+fb_shift} {vdd} {940192.2p+fb_shift} {vdd} {940242.2p+fb_shift} 0 {942347.4p+fb_shift} 0
+ {942397.4p+fb_shift} {vdd} {944502.6p+fb_shift} {vdd} {944552.6p+fb_shift} 0 {946657.8p+fb_shift} 0 {946707.8p+fb_shift} {vdd} {948812.9p+fb_shift} {vdd}
+ {948862.9p+fb_shift} 0 {950968.1p+fb_shift} 0 {951018.1p+fb_shift} {vdd} {953123.3p+fb_shift} {vdd} {953173.3p+fb_shift} 0 {955278.4p+fb_shift} 0
+ {955328.4p+fb_shift} {vdd} {957433.6p+fb_shift} {vdd} {957483.6p+fb_shift} 0 {959588.8p+fb_shift} 0 {959638.8p+fb_shift} {vdd} {961744.0p+fb_shift} {vdd}
+ {961794.0p+fb_shift} 0 {963899.1p+fb_shift} 0 {963949.1p+fb_shift} {vdd} {966054.3p+fb_shift} {vdd} {966104.3p+fb_shift} 0 {968209.5p+fb_shift} 0
+ {968259.5p+fb_shift} {vdd} {970364.7p+fb_shift} {vdd} {970414.7p+fb_shift} 0 {972519.8p+fb_shift} 0 {972569.8p+fb_shift} {vdd} {974675.0p+fb_shift} {vdd}
+ {974725.0p+fb_shift} 0 {976830.2p+fb_shift} 0 {976880.2p+fb_shift} {vdd} {978985.3p+fb_shift} {vdd} {979035.3p+fb_shift} 0 {981140.5p+fb_shift} 0
+ {981190.5p+fb_shift} {vdd} {983295.7p+fb_shift} {vdd} {983345.7p+fb_shift} 0 {985450.9p+fb_shift} 0 {985500.9p+fb_shift} {vdd} {987606.0p+fb_shift} {vdd}
+ {987656.0p+fb_shift} 0 {989761.2p+fb_shift} 0 {989811.2p+fb_shift} {vdd} {991916.4p+fb_shift} {vdd} {991966.4p+fb_shift} 0 {994071.6p+fb_shift} 0
+ {994121.6p+fb_shift} {vdd} {996226.7p+fb_shift} {vdd} {996276.7p+fb_shift} 0 {998381.9p+fb_shift} 0 {998431.9p+fb_shift} {vdd} {1000537.1p+fb_shift} {vdd}
+ {1000587.1p+fb_shift} 0 {1002692.2p+fb_shift} 0 {1002742.2p+fb_shift} {vdd} {1004847.4p+fb_shift} {vdd} {1004897.4p+fb_shift} 0 {1007002.6p+fb_shift} 0
+ {1007052.6p+fb_shift} {vdd} {1009157.8p+fb_shift} {vdd} {1009207.8p+fb_shift} 0 {1011312.9p+fb_shift} 0 {1011362.9p+fb_shift} {vdd} {1013468.1p+fb_shift} {vdd}
+ {1013518.1p+fb_shift} 0 {1015623.3p+fb_shift} 0 {1015673.3p+fb_shift} {vdd} {1017778.4p+fb_shift} {vdd} {1017828.4p+fb_shift} 0 {1019933.6p+fb_shift} 0
+ {1019983.6p+fb_shift} {vdd} {1022088.8p+fb_shift} {vdd} {1022138.8p+fb_shift} 0 {1024244.0p+fb_shift} 0 {1024294.0p+fb_shift} {vdd} {1026399.1p+fb_shift} {vdd}
+ {1026449.1p+fb_shift} 0 {1028554.3p+fb_shift} 0 {1028604.3p+fb_shift} {vdd} {1030709.5p+fb_shift} {vdd} {1030759.5p+fb_shift} 0 {1032864.7p+fb_shift} 0
+ {1032914.7p+fb_shift} {vdd} {1035019.8p+fb_shift} {vdd} {1035069.8p+fb_shift} 0 {1037175.0p+fb_shift} 0 {1037225.0p+fb_shift} {vdd} {1039330.2p+fb_shift} {vdd}
+ {1039380.2p+fb_shift} 0 {1041485.3p+fb_shift} 0 {1041535.3p+fb_shift} {vdd} {1043640.5p+fb_shift} {vdd} {1043690.5p+fb_shift} 0 {1045795.7p+fb_shift} 0
+ {1045845.7p+fb_shift} {vdd} {1047950.9p+fb_shift} {vdd} {1048000.9p+fb_shift} 0 {1050106.0p+fb_shift} 0 {1050156.0p+fb_shift} {vdd} {1052261.2p+fb_shift} {vdd}
+ {1052311.2p+fb_shift} 0 {1054416.4p+fb_shift} 0 {1054466.4p+fb_shift} {vdd} {1056571.6p+fb_shift} {vdd} {1056621.6p+fb_shift} 0 {1058726.7p+fb_shift} 0
+ {1058776.7p+fb_shift} {vdd} {1060881.9p+fb_shift} {vdd} {1060931.9p+fb_shift} 0 {1063037.1p+fb_shift} 0 {1063087.1p+fb_shift} {vdd} {1065192.2p+fb_shift} {vdd}
+ {1065242.2p+fb_shift} 0 {1067347.4p+fb_shift} 0 {1067397.4p+fb_shift} {vdd} {1069502.6p+fb_shift} {vdd} {1069552.6p+fb_shift} 0 {1072002.6p+fb_shift} 0
+ {1072052.6p+fb_shift} {vdd}
+ )
Rfb_source fb_source p1 3k
Cload_p1 p1 0 2f ; the counter gates on p1
Xfb_inverter p1 fb_pre vdd 0 fb_inverter
XMload_e2 vdd fb_pre vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; the counter's e stage
XMload_e5 0 fb_pre 0 0 sg13_lv_nmos w=0.3u l=0.13u
Xfbdrv fb_pre fb vdd 0 clkdrv

* gate and clear from the logic
Vgate_source gate_source 0 pwl(
+ 0.0p {vdd} 600925.0p {vdd} 600975.0p 0 665925.0p 0 665975.0p {vdd} 710925.0p {vdd}
+ 710975.0p 0 820925.0p 0 820975.0p {vdd} 867994.0p {vdd} 868044.0p 0 949890.5p 0
+ 949940.5p {vdd} 988683.6p {vdd} 988733.6p 0 1049028.4p 0 1049078.4p {vdd}
+ )
Xgate_driver gate_source gate vdd 0 logic_driver
Vclear_source clear_source 0 pwl(
+ 0.0p {vdd} 1975.0p {vdd} 2025.0p 0 13975.0p 0 14025.0p {vdd} 20175.0p {vdd}
+ 20225.0p 0 21175.0p 0 21225.0p {vdd} 25175.0p {vdd} 25225.0p 0 26175.0p 0
+ 26225.0p {vdd} 30175.0p {vdd} 30225.0p 0 31175.0p 0 31225.0p {vdd} 35175.0p {vdd}
+ 35225.0p 0 36175.0p 0 36225.0p {vdd} 40175.0p {vdd} 40225.0p 0 41175.0p 0
+ 41225.0p {vdd} 45175.0p {vdd} 45225.0p 0 46175.0p 0 46225.0p {vdd} 50175.0p {vdd}
+ 50225.0p 0 51175.0p 0 51225.0p {vdd} 55175.0p {vdd} 55225.0p 0 56175.0p 0
+ 56225.0p {vdd} 60175.0p {vdd} 60225.0p 0 61175.0p 0 61225.0p {vdd} 65175.0p {vdd}
+ 65225.0p 0 66175.0p 0 66225.0p {vdd} 70175.0p {vdd} 70225.0p 0 71175.0p 0
+ 71225.0p {vdd} 75175.0p {vdd} 75225.0p 0 76175.0p 0 76225.0p {vdd} 80175.0p {vdd}
+ 80225.0p 0 81175.0p 0 81225.0p {vdd} 85175.0p {vdd} 85225.0p 0 86175.0p 0
+ 86225.0p {vdd} 90175.0p {vdd} 90225.0p 0 91175.0p 0 91225.0p {vdd} 95175.0p {vdd}
+ 95225.0p 0 96175.0p 0 96225.0p {vdd} 100175.0p {vdd} 100225.0p 0 101175.0p 0
+ 101225.0p {vdd} 105175.0p {vdd} 105225.0p 0 106175.0p 0 106225.0p {vdd} 110175.0p {vdd}
+ 110225.0p 0 111175.0p 0 111225.0p {vdd} 115175.0p {vdd} 115225.0p 0 116175.0p 0
+ 116225.0p {vdd} 120175.0p {vdd} 120225.0p 0 121175.0p 0 121225.0p {vdd} 125175.0p {vdd}
+ 125225.0p 0 126175.0p 0 126225.0p {vdd} 130175.0p {vdd} 130225.0p 0 131175.0p 0
+ 131225.0p {vdd} 135175.0p {vdd} 135225.0p 0 136175.0p 0 136225.0p {vdd} 140175.0p {vdd}
+ 140225.0p 0 141175.0p 0 141225.0p {vdd} 145175.0p {vdd} 145225.0p 0 146175.0p 0
+ 146225.0p {vdd} 150175.0p {vdd} 150225.0p 0 151175.0p 0 151225.0p {vdd} 155175.0p {vdd}
+ 155225.0p 0 156175.0p 0 156225.0p {vdd} 160175.0p {vdd} 160225.0p 0 161175.0p 0
+ 161225.0p {vdd} 165175.0p {vdd} 165225.0p 0 166175.0p 0 166225.0p {vdd} 170175.0p {vdd}
+ 170225.0p 0 171175.0p 0 171225.0p {vdd} 175175.0p {vdd} 175225.0p 0 176175.0p 0
+ 176225.0p {vdd} 180175.0p {vdd} 180225.0p 0 181175.0p 0 181225.0p {vdd} 185175.0p {vdd}
+ 185225.0p 0 186175.0p 0 186225.0p {vdd} 190175.0p {vdd} 190225.0p 0 191175.0p 0
+ 191225.0p {vdd} 195175.0p {vdd} 195225.0p 0 196175.0p 0 196225.0p {vdd} 200175.0p {vdd}
+ 200225.0p 0 201175.0p 0 201225.0p {vdd} 205175.0p {vdd} 205225.0p 0 206175.0p 0
+ 206225.0p {vdd} 210175.0p {vdd} 210225.0p 0 211175.0p 0 211225.0p {vdd} 215175.0p {vdd}
+ 215225.0p 0 216175.0p 0 216225.0p {vdd} 220175.0p {vdd} 220225.0p 0 221175.0p 0
+ 221225.0p {vdd} 225175.0p {vdd} 225225.0p 0 226175.0p 0 226225.0p {vdd} 230175.0p {vdd}
+ 230225.0p 0 231175.0p 0 231225.0p {vdd} 235175.0p {vdd} 235225.0p 0 236175.0p 0
+ 236225.0p {vdd} 240175.0p {vdd} 240225.0p 0 241175.0p 0 241225.0p {vdd} 245175.0p {vdd}
+ 245225.0p 0 246175.0p 0 246225.0p {vdd} 250175.0p {vdd} 250225.0p 0 251175.0p 0
+ 251225.0p {vdd} 255175.0p {vdd} 255225.0p 0 256175.0p 0 256225.0p {vdd} 260175.0p {vdd}
+ 260225.0p 0 261175.0p 0 261225.0p {vdd} 265175.0p {vdd} 265225.0p 0 266175.0p 0
+ 266225.0p {vdd} 270175.0p {vdd} 270225.0p 0 271175.0p 0 271225.0p {vdd} 275175.0p {vdd}
+ 275225.0p 0 276175.0p 0 276225.0p {vdd} 280175.0p {vdd} 280225.0p 0 281175.0p 0
+ 281225.0p {vdd} 285175.0p {vdd} 285225.0p 0 286175.0p 0 286225.0p {vdd} 290175.0p {vdd}
+ 290225.0p 0 291175.0p 0 291225.0p {vdd} 295175.0p {vdd} 295225.0p 0 296175.0p 0
+ 296225.0p {vdd} 300175.0p {vdd} 300225.0p 0 301175.0p 0 301225.0p {vdd} 305175.0p {vdd}
+ 305225.0p 0 306175.0p 0 306225.0p {vdd} 310175.0p {vdd} 310225.0p 0 311175.0p 0
+ 311225.0p {vdd} 315175.0p {vdd} 315225.0p 0 316175.0p 0 316225.0p {vdd} 320175.0p {vdd}
+ 320225.0p 0 321175.0p 0 321225.0p {vdd} 325175.0p {vdd} 325225.0p 0 326175.0p 0
+ 326225.0p {vdd} 330175.0p {vdd} 330225.0p 0 331175.0p 0 331225.0p {vdd} 335175.0p {vdd}
+ 335225.0p 0 336175.0p 0 336225.0p {vdd} 340175.0p {vdd} 340225.0p 0 341175.0p 0
+ 341225.0p {vdd} 345175.0p {vdd} 345225.0p 0 346175.0p 0 346225.0p {vdd} 350175.0p {vdd}
+ 350225.0p 0 351175.0p 0 351225.0p {vdd} 355175.0p {vdd} 355225.0p 0 356175.0p 0
+ 356225.0p {vdd} 360175.0p {vdd} 360225.0p 0 361175.0p 0 361225.0p {vdd} 365175.0p {vdd}
+ 365225.0p 0 366175.0p 0 366225.0p {vdd} 370175.0p {vdd} 370225.0p 0 371175.0p 0
+ 371225.0p {vdd} 375175.0p {vdd} 375225.0p 0 376175.0p 0 376225.0p {vdd} 380175.0p {vdd}
+ 380225.0p 0 381175.0p 0 381225.0p {vdd} 385175.0p {vdd} 385225.0p 0 386175.0p 0
+ 386225.0p {vdd} 390175.0p {vdd} 390225.0p 0 391175.0p 0 391225.0p {vdd} 395175.0p {vdd}
+ 395225.0p 0 396175.0p 0 396225.0p {vdd} 400175.0p {vdd} 400225.0p 0 401175.0p 0
+ 401225.0p {vdd} 405175.0p {vdd} 405225.0p 0 406175.0p 0 406225.0p {vdd} 410175.0p {vdd}
+ 410225.0p 0 411175.0p 0 411225.0p {vdd} 415175.0p {vdd} 415225.0p 0 416175.0p 0
+ 416225.0p {vdd} 420175.0p {vdd} 420225.0p 0 421175.0p 0 421225.0p {vdd} 425175.0p {vdd}
+ 425225.0p 0 426175.0p 0 426225.0p {vdd} 430175.0p {vdd} 430225.0p 0 431175.0p 0
+ 431225.0p {vdd} 435175.0p {vdd} 435225.0p 0 436175.0p 0 436225.0p {vdd} 440175.0p {vdd}
+ 440225.0p 0 441175.0p 0 441225.0p {vdd} 445175.0p {vdd} 445225.0p 0 446175.0p 0
+ 446225.0p {vdd} 450175.0p {vdd} 450225.0p 0 451175.0p 0 451225.0p {vdd} 455175.0p {vdd}
+ 455225.0p 0 456175.0p 0 456225.0p {vdd} 460175.0p {vdd} 460225.0p 0 461175.0p 0
+ 461225.0p {vdd} 465175.0p {vdd} 465225.0p 0 466175.0p 0 466225.0p {vdd} 470175.0p {vdd}
+ 470225.0p 0 471175.0p 0 471225.0p {vdd} 475175.0p {vdd} 475225.0p 0 476175.0p 0
+ 476225.0p {vdd} 480175.0p {vdd} 480225.0p 0 481175.0p 0 481225.0p {vdd} 485175.0p {vdd}
+ 485225.0p 0 486175.0p 0 486225.0p {vdd} 490175.0p {vdd} 490225.0p 0 491175.0p 0
+ 491225.0p {vdd} 495175.0p {vdd} 495225.0p 0 496175.0p 0 496225.0p {vdd} 500175.0p {vdd}
+ 500225.0p 0 501175.0p 0 501225.0p {vdd} 505175.0p {vdd} 505225.0p 0 506175.0p 0
+ 506225.0p {vdd} 510175.0p {vdd} 510225.0p 0 511175.0p 0 511225.0p {vdd} 515175.0p {vdd}
+ 515225.0p 0 516175.0p 0 516225.0p {vdd} 520175.0p {vdd} 520225.0p 0 521175.0p 0
+ 521225.0p {vdd} 525175.0p {vdd} 525225.0p 0 526175.0p 0 526225.0p {vdd} 530175.0p {vdd}
+ 530225.0p 0 531175.0p 0 531225.0p {vdd} 535175.0p {vdd} 535225.0p 0 536175.0p 0
+ 536225.0p {vdd} 540175.0p {vdd} 540225.0p 0 541175.0p 0 541225.0p {vdd} 545175.0p {vdd}
+ 545225.0p 0 546175.0p 0 546225.0p {vdd} 550175.0p {vdd} 550225.0p 0 551175.0p 0
+ 551225.0p {vdd} 555175.0p {vdd} 555225.0p 0 556175.0p 0 556225.0p {vdd} 560175.0p {vdd}
+ 560225.0p 0 561175.0p 0 561225.0p {vdd} 565175.0p {vdd} 565225.0p 0 566175.0p 0
+ 566225.0p {vdd} 582175.0p {vdd} 582225.0p 0 592175.0p 0 592225.0p {vdd} 691925.0p {vdd}
+ 691975.0p 0 701925.0p 0 701975.0p {vdd} 851830.2p {vdd} 851880.2p 0 861830.2p 0
+ 861880.2p {vdd} 972442.2p {vdd} 972492.2p 0 982442.2p 0 982492.2p {vdd}
+ )
Xclear_driver clear_source clear vdd 0 logic_driver

* detector, monitor and the pump's inputs
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xmon ref up dn fb gate clear flag_up flag_dn cnt_clk cnt_q0 cnt_q1 vdd 0 monitor
Xpump up upb dn dnb vdd 0 pump_inputs

* wire loads of the top level, and the logic's inputs
Cw_ref ref 0 10f
Cw_fb fb 0 10f
Cw_ref_pre ref_pre 0 4f
Cw_fb_pre fb_pre 0 4f
Cw_up up 0 6f
Cw_dn dn 0 6f
Cw_upb upb 0 4f
Cw_dnb dnb 0 4f
Cload_flag_up flag_up 0 5f
Cload_flag_dn flag_dn 0 5f
Cload_cnt_clk cnt_clk 0 5f
Cload_cnt_q0 cnt_q0 0 5f
Cload_cnt_q1 cnt_q1 0 5f

* start the detector idle and the reference divider in one state
.ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(xrefbuf.toggle)={vdd} v(xrefbuf.s1)=0 v(xrefbuf.s2)=0

.control
set num_threads=1
option method=trap noinit

* find the skew of the two paths at zero offset over the warm-up cycles
tran 10p 17.000n
let half = v(vdd)[0] / 2
let path_skew = 1
meas tran path_skew trig v(ref) val=half rise=3 targ v(fb) val=half rise=3
if abs(path_skew) gt 200e-12
  echo monitor bench: no fb edge near the reference edge in the warm-up
  quit 1
end
let path_skew_ps = 1e12 * path_skew
echo path_skew_ps = $&path_skew_ps
let shift_s = -path_skew
alterparam fb_shift = $&shift_s
reset

* run the whole sequence with the fb source moved by the path skew
destroy all
tran 10p 1075.838n
let half = v(vdd)[0] / 2

* check the applied skew on the first and the last scan cycle
let first_skew = 1
let last_skew = 1
meas tran first_skew trig v(ref) val=half rise=4 targ v(fb) val=half rise=4
meas tran last_skew trig v(ref) val=half rise=24 targ v(fb) val=half rise=24
let first_error_ps = 1e12 * first_skew - 50
let last_error_ps = 1e12 * last_skew - 250
echo skew_error_ps = $&first_error_ps $&last_error_ps
if abs(first_error_ps) gt 3 or abs(last_error_ps) gt 3
  echo monitor bench: the applied skew is more than 3 ps off
  quit 1
end

linearize v(vdd) v(flag_up) v(flag_dn) v(cnt_clk) v(cnt_q0) v(cnt_q1)
let half = mean(v(vdd)) / 2
let step = time[1] - time[0]
let points = length(time)
let flag_up_high = v(flag_up) gt half
let flag_dn_high = v(flag_dn) gt half

* read both flags in each test cycle
compose offset values 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 50 50 50 50 50 50 50 50 50 50 50 50 50 50 50 50 250 250 250 250 250 250 250 250 250 250 250 250 250 250 250 250 50 50 50 50 50 50 50 50 50 50 50 50 50 50 50 50 250 250 250 250 250 250 250 250 250 250 250 250 250 250 250 250
compose ref_leads values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
let read_time = 20.0000e-9 + 5e-9 * vector(106)
let read_index = floor(read_time / step + 0.5)
let threshold_up_ps = 999
let threshold_dn_ps = 999
let false_flags = 0
let missed_flags = 0
let cycle = 0
while cycle < length(offset)
  let up_seen = flag_up_high[read_index[cycle]]
  let dn_seen = flag_dn_high[read_index[cycle]]
  let size = offset[cycle]
  let leading = ref_leads[cycle]
  if cycle < 42
    if leading > 0.5
      if up_seen > 0.5
        if size < threshold_up_ps
          let threshold_up_ps = size
        end
      end
    else
      if dn_seen > 0.5
        if size < threshold_dn_ps
          let threshold_dn_ps = size
        end
      end
    end
  else
    if size < 100
      let false_flags = false_flags + up_seen + dn_seen
    else
      let missed_flags = missed_flags + 1 - leading * up_seen - (1 - leading) * dn_seen
    end
  end
  let cycle = cycle + 1
end

* check that flag_up rises within two cycles of the stopped fb
let stopped_fb_missed = 1 - flag_up_high[floor(576.7000e-9 / step + 0.5)]

* rebuild each gated count from the counter clock and the Johnson state
let clock_high = v(cnt_clk) gt half
let q0_high = v(cnt_q0) gt half
let q1_high = v(cnt_q1) gt half
let later = clock_high[1, points - 1]
let earlier = clock_high[0, points - 2]
let moment = time[1, points - 1]
let clock_rise = (later - earlier) gt 0.5
let count_errors = 0
* decode q1 q0 = 00, 01, 11 and 10 as 0, 1, 2 and -1, because cnt_clk rose on entering 10
let window = (moment gt 592.2000e-9) and (moment lt 690.9500e-9)
let clock_edges = floor(mean(clock_rise * window) * (points - 1) + 0.5)
let read_index = floor(690.9500e-9 / step + 0.5)
let state = q0_high[read_index] + 2 * q1_high[read_index]
let low_bits = (state eq 1) + 2 * (state eq 3) - (state eq 2)
let counted = 4 * clock_edges + low_bits
echo count 13 read $&counted
let count_errors = count_errors + (counted ne 13)
let window = (moment gt 701.9500e-9) and (moment lt 845.9500e-9)
let clock_edges = floor(mean(clock_rise * window) * (points - 1) + 0.5)
let read_index = floor(845.9500e-9 / step + 0.5)
let state = q0_high[read_index] + 2 * q1_high[read_index]
let low_bits = (state eq 1) + 2 * (state eq 3) - (state eq 2)
let counted = 4 * clock_edges + low_bits
echo count 22 read $&counted
let count_errors = count_errors + (counted ne 22)
let window = (moment gt 861.8552e-9) and (moment lt 971.4672e-9)
let clock_edges = floor(mean(clock_rise * window) * (points - 1) + 0.5)
let read_index = floor(971.4672e-9 / step + 0.5)
let state = q0_high[read_index] + 2 * q1_high[read_index]
let low_bits = (state eq 1) + 2 * (state eq 3) - (state eq 2)
let counted = 4 * clock_edges + low_bits
echo count 19 read $&counted
let count_errors = count_errors + (counted ne 19)
let window = (moment gt 982.4672e-9) and (moment lt 1070.6052e-9)
let clock_edges = floor(mean(clock_rise * window) * (points - 1) + 0.5)
let read_index = floor(1070.6052e-9 / step + 0.5)
let state = q0_high[read_index] + 2 * q1_high[read_index]
let low_bits = (state eq 1) + 2 * (state eq 3) - (state eq 2)
let counted = 4 * clock_edges + low_bits
echo count 14 read $&counted
let count_errors = count_errors + (counted ne 14)

echo threshold_up_ps = $&threshold_up_ps
echo threshold_dn_ps = $&threshold_dn_ps
echo false_flags = $&false_flags
echo missed_flags = $&missed_flags
echo count_errors = $&count_errors
echo stopped_fb_missed = $&stopped_fb_missed
.endc
.end
