Phase monitor bench, real pfd and monitor with inverter-driven ref and fb
* Written by bench/make_monitor_bench.py: change that script and rerun it, not this deck.
* bench inverter
.subckt bench_inv in out vdd vss
XMn out in vss vss sg13_lv_nmos w=2u l=0.13u
XMp out in vdd vdd sg13_lv_pmos w=4u l=0.13u
.ends bench_inv
Vdd vdd 0 {vdd}
Ven pfd_en 0 {vdd}

* drive ref, fb, gate and clear
Vref_source ref_source 0 pwl(
+ 0.0p {vdd} 1975.0p {vdd} 2025.0p 0 4475.0p 0 4525.0p {vdd} 6975.0p {vdd} 7025.0p 0 9475.0p 0
+ 9525.0p {vdd} 11975.0p {vdd} 12025.0p 0 14475.0p 0 14525.0p {vdd} 16975.0p {vdd} 17025.0p 0 19475.0p 0
+ 19525.0p {vdd} 21975.0p {vdd} 22025.0p 0 24475.0p 0 24525.0p {vdd} 26975.0p {vdd} 27025.0p 0 29475.0p 0
+ 29525.0p {vdd} 31975.0p {vdd} 32025.0p 0 34475.0p 0 34525.0p {vdd} 36975.0p {vdd} 37025.0p 0 39475.0p 0
+ 39525.0p {vdd} 41975.0p {vdd} 42025.0p 0 44475.0p 0 44525.0p {vdd} 46975.0p {vdd} 47025.0p 0 49475.0p 0
+ 49525.0p {vdd} 51975.0p {vdd} 52025.0p 0 54475.0p 0 54525.0p {vdd} 56975.0p {vdd} 57025.0p 0 59475.0p 0
+ 59525.0p {vdd} 61975.0p {vdd} 62025.0p 0 64475.0p 0 64525.0p {vdd} 66975.0p {vdd} 67025.0p 0 69475.0p 0
+ 69525.0p {vdd} 71975.0p {vdd} 72025.0p 0 74475.0p 0 74525.0p {vdd} 76975.0p {vdd} 77025.0p 0 79475.0p 0
+ 79525.0p {vdd} 81975.0p {vdd} 82025.0p 0 84475.0p 0 84525.0p {vdd} 86975.0p {vdd} 87025.0p 0 89475.0p 0
+ 89525.0p {vdd} 91975.0p {vdd} 92025.0p 0 94475.0p 0 94525.0p {vdd} 96975.0p {vdd} 97025.0p 0 99475.0p 0
+ 99525.0p {vdd} 101975.0p {vdd} 102025.0p 0 104475.0p 0 104525.0p {vdd} 106975.0p {vdd} 107025.0p 0 109475.0p 0
+ 109525.0p {vdd} 111975.0p {vdd} 112025.0p 0 114475.0p 0 114525.0p {vdd} 116975.0p {vdd} 117025.0p 0 119475.0p 0
+ 119525.0p {vdd} 121975.0p {vdd} 122025.0p 0 124475.0p 0 124525.0p {vdd} 126975.0p {vdd} 127025.0p 0 129475.0p 0
+ 129525.0p {vdd} 131975.0p {vdd} 132025.0p 0 134475.0p 0 134525.0p {vdd} 136975.0p {vdd} 137025.0p 0 139475.0p 0
+ 139525.0p {vdd} 141975.0p {vdd} 142025.0p 0 144475.0p 0 144525.0p {vdd} 146975.0p {vdd} 147025.0p 0 149475.0p 0
+ 149525.0p {vdd} 151975.0p {vdd} 152025.0p 0 154475.0p 0 154525.0p {vdd} 156975.0p {vdd} 157025.0p 0 159475.0p 0
+ 159525.0p {vdd} 161975.0p {vdd} 162025.0p 0 164475.0p 0 164525.0p {vdd} 166975.0p {vdd} 167025.0p 0 169475.0p 0
+ 169525.0p {vdd} 171975.0p {vdd} 172025.0p 0 174475.0p 0 174525.0p {vdd} 176975.0p {vdd} 177025.0p 0 179475.0p 0
+ 179525.0p {vdd} 181975.0p {vdd} 182025.0p 0 184475.0p 0 184525.0p {vdd} 186975.0p {vdd} 187025.0p 0 189475.0p 0
+ 189525.0p {vdd} 191975.0p {vdd} 192025.0p 0 194475.0p 0 194525.0p {vdd} 196975.0p {vdd} 197025.0p 0 199475.0p 0
+ 199525.0p {vdd} 201975.0p {vdd} 202025.0p 0 204475.0p 0 204525.0p {vdd} 206975.0p {vdd} 207025.0p 0 209475.0p 0
+ 209525.0p {vdd} 211975.0p {vdd} 212025.0p 0 214475.0p 0 214525.0p {vdd} 216975.0p {vdd} 217025.0p 0 219475.0p 0
+ 219525.0p {vdd} 221975.0p {vdd} 222025.0p 0 224475.0p 0 224525.0p {vdd} 226975.0p {vdd} 227025.0p 0 229475.0p 0
+ 229525.0p {vdd} 231975.0p {vdd} 232025.0p 0 234475.0p 0 234525.0p {vdd} 236975.0p {vdd} 237025.0p 0 239475.0p 0
+ 239525.0p {vdd} 241975.0p {vdd} 242025.0p 0 244475.0p 0 244525.0p {vdd} 246975.0p {vdd} 247025.0p 0 249475.0p 0
+ 249525.0p {vdd} 251975.0p {vdd} 252025.0p 0 254475.0p 0 254525.0p {vdd} 256975.0p {vdd} 257025.0p 0 259475.0p 0
+ 259525.0p {vdd} 261975.0p {vdd} 262025.0p 0 264475.0p 0 264525.0p {vdd} 266975.0p {vdd} 267025.0p 0 269475.0p 0
+ 269525.0p {vdd} 271975.0p {vdd} 272025.0p 0 274475.0p 0 274525.0p {vdd} 276975.0p {vdd} 277025.0p 0 279475.0p 0
+ 279525.0p {vdd} 281975.0p {vdd} 282025.0p 0 284475.0p 0 284525.0p {vdd} 286975.0p {vdd} 287025.0p 0 289475.0p 0
+ 289525.0p {vdd} 291975.0p {vdd} 292025.0p 0 294475.0p 0 294525.0p {vdd} 296975.0p {vdd} 297025.0p 0 299475.0p 0
+ 299525.0p {vdd} 301975.0p {vdd} 302025.0p 0 304475.0p 0 304525.0p {vdd} 306975.0p {vdd} 307025.0p 0 309475.0p 0
+ 309525.0p {vdd} 311975.0p {vdd} 312025.0p 0 314475.0p 0 314525.0p {vdd} 316975.0p {vdd} 317025.0p 0 319475.0p 0
+ 319525.0p {vdd} 321975.0p {vdd} 322025.0p 0 324475.0p 0 324525.0p {vdd} 326975.0p {vdd} 327025.0p 0 329475.0p 0
+ 329525.0p {vdd} 331975.0p {vdd} 332025.0p 0 334475.0p 0 334525.0p {vdd} 336975.0p {vdd} 337025.0p 0 339475.0p 0
+ 339525.0p {vdd} 341975.0p {vdd} 342025.0p 0 344475.0p 0 344525.0p {vdd} 346975.0p {vdd} 347025.0p 0 349475.0p 0
+ 349525.0p {vdd} 351975.0p {vdd} 352025.0p 0 354475.0p 0 354525.0p {vdd} 356975.0p {vdd} 357025.0p 0 359475.0p 0
+ 359525.0p {vdd} 361975.0p {vdd} 362025.0p 0 364475.0p 0 364525.0p {vdd} 366975.0p {vdd} 367025.0p 0 369475.0p 0
+ 369525.0p {vdd} 371975.0p {vdd} 372025.0p 0 374475.0p 0 374525.0p {vdd} 376975.0p {vdd} 377025.0p 0 379475.0p 0
+ 379525.0p {vdd} 381975.0p {vdd} 382025.0p 0 384475.0p 0 384525.0p {vdd} 386975.0p {vdd} 387025.0p 0 389475.0p 0
+ 389525.0p {vdd} 391975.0p {vdd} 392025.0p 0 394475.0p 0 394525.0p {vdd} 396975.0p {vdd} 397025.0p 0 399475.0p 0
+ 399525.0p {vdd} 401975.0p {vdd} 402025.0p 0 404475.0p 0 404525.0p {vdd} 406975.0p {vdd} 407025.0p 0 409475.0p 0
+ 409525.0p {vdd} 411975.0p {vdd} 412025.0p 0 414475.0p 0 414525.0p {vdd} 416975.0p {vdd} 417025.0p 0 419475.0p 0
+ 419525.0p {vdd} 421975.0p {vdd} 422025.0p 0 424475.0p 0 424525.0p {vdd} 426975.0p {vdd} 427025.0p 0 429475.0p 0
+ 429525.0p {vdd} 431975.0p {vdd} 432025.0p 0 434475.0p 0 434525.0p {vdd} 436975.0p {vdd} 437025.0p 0 439475.0p 0
+ 439525.0p {vdd} 441975.0p {vdd} 442025.0p 0 444475.0p 0 444525.0p {vdd} 446975.0p {vdd} 447025.0p 0 449475.0p 0
+ 449525.0p {vdd} 451975.0p {vdd} 452025.0p 0 454475.0p 0 454525.0p {vdd} 456975.0p {vdd} 457025.0p 0 459475.0p 0
+ 459525.0p {vdd} 461975.0p {vdd} 462025.0p 0 464475.0p 0 464525.0p {vdd} 466975.0p {vdd} 467025.0p 0 469475.0p 0
+ 469525.0p {vdd} 471975.0p {vdd} 472025.0p 0 474475.0p 0 474525.0p {vdd} 476975.0p {vdd} 477025.0p 0 479475.0p 0
+ 479525.0p {vdd} 481975.0p {vdd} 482025.0p 0 484475.0p 0 484525.0p {vdd} 486975.0p {vdd} 487025.0p 0 489475.0p 0
+ 489525.0p {vdd} 491975.0p {vdd} 492025.0p 0 494475.0p 0 494525.0p {vdd} 496975.0p {vdd} 497025.0p 0 499475.0p 0
+ 499525.0p {vdd} 501975.0p {vdd} 502025.0p 0 504475.0p 0 504525.0p {vdd} 506975.0p {vdd} 507025.0p 0 509475.0p 0
+ 509525.0p {vdd} 511975.0p {vdd} 512025.0p 0 514475.0p 0 514525.0p {vdd} 516975.0p {vdd} 517025.0p 0 519475.0p 0
+ 519525.0p {vdd} 521975.0p {vdd} 522025.0p 0 524475.0p 0 524525.0p {vdd} 526975.0p {vdd} 527025.0p 0 529475.0p 0
+ 529525.0p {vdd} 531975.0p {vdd} 532025.0p 0 534475.0p 0 534525.0p {vdd} 536975.0p {vdd} 537025.0p 0 539475.0p 0
+ 539525.0p {vdd} 541975.0p {vdd} 542025.0p 0 544475.0p 0 544525.0p {vdd} 546975.0p {vdd} 547025.0p 0 549475.0p 0
+ 549525.0p {vdd} 551975.0p {vdd} 552025.0p 0 554475.0p 0 554525.0p {vdd} 556975.0p {vdd} 557025.0p 0 559475.0p 0
+ 559525.0p {vdd} 561975.0p {vdd} 562025.0p 0 564475.0p 0 564525.0p {vdd} 566975.0p {vdd} 567025.0p 0 569475.0p 0
+ 569525.0p {vdd} 571975.0p {vdd} 572025.0p 0 574475.0p 0 574525.0p {vdd} 576975.0p {vdd} 577025.0p 0 579475.0p 0
+ 579525.0p {vdd} 581975.0p {vdd} 582025.0p 0 584475.0p 0 584525.0p {vdd} 586975.0p {vdd} 587025.0p 0 589475.0p 0
+ 589525.0p {vdd} 591975.0p {vdd} 592025.0p 0 594475.0p 0 594525.0p {vdd} 596975.0p {vdd} 597025.0p 0 599475.0p 0
+ 599525.0p {vdd} 601975.0p {vdd} 602025.0p 0 604475.0p 0 604525.0p {vdd} 606975.0p {vdd} 607025.0p 0 609475.0p 0
+ 609525.0p {vdd} 611975.0p {vdd} 612025.0p 0 614475.0p 0 614525.0p {vdd} 616975.0p {vdd} 617025.0p 0 619475.0p 0
+ 619525.0p {vdd} 621975.0p {vdd} 622025.0p 0 624475.0p 0 624525.0p {vdd} 626975.0p {vdd} 627025.0p 0 629475.0p 0
+ 629525.0p {vdd} 631975.0p {vdd} 632025.0p 0 634475.0p 0 634525.0p {vdd} 636975.0p {vdd} 637025.0p 0 639475.0p 0
+ 639525.0p {vdd} 641975.0p {vdd} 642025.0p 0 644475.0p 0 644525.0p {vdd} 646975.0p {vdd} 647025.0p 0 649475.0p 0
+ 649525.0p {vdd} 651975.0p {vdd} 652025.0p 0 654475.0p 0 654525.0p {vdd} 656975.0p {vdd} 657025.0p 0 659475.0p 0
+ 659525.0p {vdd} 661975.0p {vdd} 662025.0p 0 664475.0p 0 664525.0p {vdd} 666975.0p {vdd} 667025.0p 0 669475.0p 0
+ 669525.0p {vdd} 671975.0p {vdd} 672025.0p 0 674475.0p 0 674525.0p {vdd} 676975.0p {vdd} 677025.0p 0 679475.0p 0
+ 679525.0p {vdd} 681975.0p {vdd} 682025.0p 0 684475.0p 0 684525.0p {vdd} 686975.0p {vdd} 687025.0p 0 689475.0p 0
+ 689525.0p {vdd} 691975.0p {vdd} 692025.0p 0 694475.0p 0 694525.0p {vdd} 696975.0p {vdd} 697025.0p 0 699475.0p 0
+ 699525.0p {vdd} 701975.0p {vdd} 702025.0p 0 704475.0p 0 704525.0p {vdd} 706975.0p {vdd} 707025.0p 0 709475.0p 0
+ 709525.0p {vdd} 711975.0p {vdd} 712025.0p 0 714475.0p 0 714525.0p {vdd} 716975.0p {vdd} 717025.0p 0 719475.0p 0
+ 719525.0p {vdd} 721975.0p {vdd} 722025.0p 0 724475.0p 0 724525.0p {vdd} 726975.0p {vdd} 727025.0p 0 729475.0p 0
+ 729525.0p {vdd} 731975.0p {vdd} 732025.0p 0 734475.0p 0 734525.0p {vdd} 736975.0p {vdd} 737025.0p 0 739475.0p 0
+ 739525.0p {vdd} 741975.0p {vdd} 742025.0p 0 744475.0p 0 744525.0p {vdd} 746975.0p {vdd} 747025.0p 0 749475.0p 0
+ 749525.0p {vdd} 751975.0p {vdd} 752025.0p 0 754475.0p 0 754525.0p {vdd} 756975.0p {vdd} 757025.0p 0 759475.0p 0
+ 759525.0p {vdd} 761975.0p {vdd} 762025.0p 0 764475.0p 0 764525.0p {vdd} 766975.0p {vdd} 767025.0p 0 769475.0p 0
+ 769525.0p {vdd} 771975.0p {vdd} 772025.0p 0 774475.0p 0 774525.0p {vdd} 776975.0p {vdd} 777025.0p 0 779475.0p 0
+ 779525.0p {vdd} 781975.0p {vdd} 782025.0p 0 784475.0p 0 784525.0p {vdd} 786975.0p {vdd} 787025.0p 0 789475.0p 0
+ 789525.0p {vdd} 791975.0p {vdd} 792025.0p 0 794475.0p 0 794525.0p {vdd} 796975.0p {vdd} 797025.0p 0 799475.0p 0
+ 799525.0p {vdd} 801975.0p {vdd} 802025.0p 0 804475.0p 0 804525.0p {vdd} 806975.0p {vdd} 807025.0p 0 809475.0p 0
+ 809525.0p {vdd} 811975.0p {vdd} 812025.0p 0 814475.0p 0 814525.0p {vdd} 816975.0p {vdd} 817025.0p 0 819475.0p 0
+ 819525.0p {vdd} 821975.0p {vdd} 822025.0p 0 824475.0p 0 824525.0p {vdd} 826975.0p {vdd} 827025.0p 0 829475.0p 0
+ 829525.0p {vdd} 831975.0p {vdd} 832025.0p 0 834475.0p 0 834525.0p {vdd} 836975.0p {vdd} 837025.0p 0 839475.0p 0
+ 839525.0p {vdd} 841975.0p {vdd} 842025.0p 0 844475.0p 0 844525.0p {vdd} 846975.0p {vdd} 847025.0p 0 849475.0p 0
+ 849525.0p {vdd} 851975.0p {vdd} 852025.0p 0 854475.0p 0 854525.0p {vdd} 856975.0p {vdd} 857025.0p 0 859475.0p 0
+ 859525.0p {vdd} 861975.0p {vdd} 862025.0p 0 864475.0p 0 864525.0p {vdd}
+ )
Xdrive_ref ref_source ref vdd 0 bench_inv
Vfb_source fb_source 0 pwl(
+ 0.0p {vdd} 1975.0p {vdd} 2025.0p 0 4475.0p 0 4525.0p {vdd} 6975.0p {vdd} 7025.0p 0 9475.0p 0
+ 9525.0p {vdd} 11975.0p {vdd} 12025.0p 0 14475.0p 0 14525.0p {vdd} 17025.0p {vdd} 17075.0p 0 19525.0p 0
+ 19575.0p {vdd} 22035.0p {vdd} 22085.0p 0 24535.0p 0 24585.0p {vdd} 27045.0p {vdd} 27095.0p 0 29545.0p 0
+ 29595.0p {vdd} 32055.0p {vdd} 32105.0p 0 34555.0p 0 34605.0p {vdd} 37065.0p {vdd} 37115.0p 0 39565.0p 0
+ 39615.0p {vdd} 42075.0p {vdd} 42125.0p 0 44575.0p 0 44625.0p {vdd} 47085.0p {vdd} 47135.0p 0 49585.0p 0
+ 49635.0p {vdd} 52095.0p {vdd} 52145.0p 0 54595.0p 0 54645.0p {vdd} 57105.0p {vdd} 57155.0p 0 59605.0p 0
+ 59655.0p {vdd} 62115.0p {vdd} 62165.0p 0 64615.0p 0 64665.0p {vdd} 67125.0p {vdd} 67175.0p 0 69625.0p 0
+ 69675.0p {vdd} 72135.0p {vdd} 72185.0p 0 74635.0p 0 74685.0p {vdd} 77145.0p {vdd} 77195.0p 0 79645.0p 0
+ 79695.0p {vdd} 82155.0p {vdd} 82205.0p 0 84655.0p 0 84705.0p {vdd} 87165.0p {vdd} 87215.0p 0 89665.0p 0
+ 89715.0p {vdd} 92175.0p {vdd} 92225.0p 0 94675.0p 0 94725.0p {vdd} 97185.0p {vdd} 97235.0p 0 99685.0p 0
+ 99735.0p {vdd} 102195.0p {vdd} 102245.0p 0 104695.0p 0 104745.0p {vdd} 107205.0p {vdd} 107255.0p 0 109705.0p 0
+ 109755.0p {vdd} 112215.0p {vdd} 112265.0p 0 114715.0p 0 114765.0p {vdd} 117225.0p {vdd} 117275.0p 0 119575.0p 0
+ 119625.0p {vdd} 121925.0p {vdd} 121975.0p 0 124420.0p 0 124470.0p {vdd} 126915.0p {vdd} 126965.0p 0 129410.0p 0
+ 129460.0p {vdd} 131905.0p {vdd} 131955.0p 0 134400.0p 0 134450.0p {vdd} 136895.0p {vdd} 136945.0p 0 139390.0p 0
+ 139440.0p {vdd} 141885.0p {vdd} 141935.0p 0 144380.0p 0 144430.0p {vdd} 146875.0p {vdd} 146925.0p 0 149370.0p 0
+ 149420.0p {vdd} 151865.0p {vdd} 151915.0p 0 154360.0p 0 154410.0p {vdd} 156855.0p {vdd} 156905.0p 0 159350.0p 0
+ 159400.0p {vdd} 161845.0p {vdd} 161895.0p 0 164340.0p 0 164390.0p {vdd} 166835.0p {vdd} 166885.0p 0 169330.0p 0
+ 169380.0p {vdd} 171825.0p {vdd} 171875.0p 0 174320.0p 0 174370.0p {vdd} 176815.0p {vdd} 176865.0p 0 179310.0p 0
+ 179360.0p {vdd} 181805.0p {vdd} 181855.0p 0 184300.0p 0 184350.0p {vdd} 186795.0p {vdd} 186845.0p 0 189290.0p 0
+ 189340.0p {vdd} 191785.0p {vdd} 191835.0p 0 194280.0p 0 194330.0p {vdd} 196775.0p {vdd} 196825.0p 0 199270.0p 0
+ 199320.0p {vdd} 201765.0p {vdd} 201815.0p 0 204260.0p 0 204310.0p {vdd} 206755.0p {vdd} 206805.0p 0 209250.0p 0
+ 209300.0p {vdd} 211745.0p {vdd} 211795.0p 0 214240.0p 0 214290.0p {vdd} 216735.0p {vdd} 216785.0p 0 219230.0p 0
+ 219280.0p {vdd} 221725.0p {vdd} 221775.0p 0 224225.0p 0 224275.0p {vdd} 227025.0p {vdd} 227075.0p 0 229525.0p 0
+ 229575.0p {vdd} 232025.0p {vdd} 232075.0p 0 234525.0p 0 234575.0p {vdd} 237025.0p {vdd} 237075.0p 0 239525.0p 0
+ 239575.0p {vdd} 242025.0p {vdd} 242075.0p 0 244525.0p 0 244575.0p {vdd} 247025.0p {vdd} 247075.0p 0 249525.0p 0
+ 249575.0p {vdd} 252025.0p {vdd} 252075.0p 0 254525.0p 0 254575.0p {vdd} 257025.0p {vdd} 257075.0p 0 259525.0p 0
+ 259575.0p {vdd} 262025.0p {vdd} 262075.0p 0 264475.0p 0 264525.0p {vdd} 266925.0p {vdd} 266975.0p 0 269425.0p 0
+ 269475.0p {vdd} 271925.0p {vdd} 271975.0p 0 274425.0p 0 274475.0p {vdd} 276925.0p {vdd} 276975.0p 0 279425.0p 0
+ 279475.0p {vdd} 281925.0p {vdd} 281975.0p 0 284425.0p 0 284475.0p {vdd} 286925.0p {vdd} 286975.0p 0 289425.0p 0
+ 289475.0p {vdd} 291925.0p {vdd} 291975.0p 0 294425.0p 0 294475.0p {vdd} 296925.0p {vdd} 296975.0p 0 299425.0p 0
+ 299475.0p {vdd} 301925.0p {vdd} 301975.0p 0 304425.0p 0 304475.0p {vdd} 307225.0p {vdd} 307275.0p 0 309725.0p 0
+ 309775.0p {vdd} 312225.0p {vdd} 312275.0p 0 314725.0p 0 314775.0p {vdd} 317225.0p {vdd} 317275.0p 0 319725.0p 0
+ 319775.0p {vdd} 322225.0p {vdd} 322275.0p 0 324725.0p 0 324775.0p {vdd} 327225.0p {vdd} 327275.0p 0 329725.0p 0
+ 329775.0p {vdd} 332225.0p {vdd} 332275.0p 0 334725.0p 0 334775.0p {vdd} 337225.0p {vdd} 337275.0p 0 339725.0p 0
+ 339775.0p {vdd} 342225.0p {vdd} 342275.0p 0 344475.0p 0 344525.0p {vdd} 346725.0p {vdd} 346775.0p 0 349225.0p 0
+ 349275.0p {vdd} 351725.0p {vdd} 351775.0p 0 354225.0p 0 354275.0p {vdd} 356725.0p {vdd} 356775.0p 0 359225.0p 0
+ 359275.0p {vdd} 361725.0p {vdd} 361775.0p 0 364225.0p 0 364275.0p {vdd} 366725.0p {vdd} 366775.0p 0 369225.0p 0
+ 369275.0p {vdd} 371725.0p {vdd} 371775.0p 0 374225.0p 0 374275.0p {vdd} 376725.0p {vdd} 376775.0p 0 379225.0p 0
+ 379275.0p {vdd} 381725.0p {vdd} 381775.0p 0 384225.0p 0 384275.0p {vdd} 387025.0p {vdd} 387075.0p 0 389525.0p 0
+ 389575.0p {vdd} 392025.0p {vdd} 392075.0p 0 394525.0p 0 394575.0p {vdd} 397025.0p {vdd} 397075.0p 0 399525.0p 0
+ 399575.0p {vdd} 402025.0p {vdd} 402075.0p 0 404525.0p 0 404575.0p {vdd} 407025.0p {vdd} 407075.0p 0 409525.0p 0
+ 409575.0p {vdd} 412025.0p {vdd} 412075.0p 0 414525.0p 0 414575.0p {vdd} 417025.0p {vdd} 417075.0p 0 419525.0p 0
+ 419575.0p {vdd} 422025.0p {vdd} 422075.0p 0 424475.0p 0 424525.0p {vdd} 426925.0p {vdd} 426975.0p 0 429425.0p 0
+ 429475.0p {vdd} 431925.0p {vdd} 431975.0p 0 434425.0p 0 434475.0p {vdd} 436925.0p {vdd} 436975.0p 0 439425.0p 0
+ 439475.0p {vdd} 441925.0p {vdd} 441975.0p 0 444425.0p 0 444475.0p {vdd} 446925.0p {vdd} 446975.0p 0 449425.0p 0
+ 449475.0p {vdd} 451925.0p {vdd} 451975.0p 0 454425.0p 0 454475.0p {vdd} 456925.0p {vdd} 456975.0p 0 459425.0p 0
+ 459475.0p {vdd} 461925.0p {vdd} 461975.0p 0 464425.0p 0 464475.0p {vdd} 467225.0p {vdd} 467275.0p 0 469725.0p 0
+ 469775.0p {vdd} 472225.0p {vdd} 472275.0p 0 474725.0p 0 474775.0p {vdd} 477225.0p {vdd} 477275.0p 0 479725.0p 0
+ 479775.0p {vdd} 482225.0p {vdd} 482275.0p 0 484725.0p 0 484775.0p {vdd} 487225.0p {vdd} 487275.0p 0 489725.0p 0
+ 489775.0p {vdd} 492225.0p {vdd} 492275.0p 0 494725.0p 0 494775.0p {vdd} 497225.0p {vdd} 497275.0p 0 499725.0p 0
+ 499775.0p {vdd} 502225.0p {vdd} 502275.0p 0 504475.0p 0 504525.0p {vdd} 506725.0p {vdd} 506775.0p 0 509225.0p 0
+ 509275.0p {vdd} 511725.0p {vdd} 511775.0p 0 514225.0p 0 514275.0p {vdd} 516725.0p {vdd} 516775.0p 0 519225.0p 0
+ 519275.0p {vdd} 521725.0p {vdd} 521775.0p 0 524225.0p 0 524275.0p {vdd} 526725.0p {vdd} 526775.0p 0 529225.0p 0
+ 529275.0p {vdd} 531725.0p {vdd} 531775.0p 0 534225.0p 0 534275.0p {vdd} 536725.0p {vdd} 536775.0p 0 539225.0p 0
+ 539275.0p {vdd} 541725.0p {vdd} 541775.0p 0 544225.0p 0 544275.0p {vdd} 546985.0p {vdd} 547035.0p 0 549485.0p 0
+ 549535.0p {vdd} 551985.0p {vdd} 552035.0p 0 554485.0p 0 554535.0p {vdd} 556985.0p {vdd} 557035.0p 0 559485.0p 0
+ 559535.0p {vdd} 561985.0p {vdd} 562035.0p 0 564485.0p 0 564535.0p {vdd} 579675.0p {vdd} 579725.0p 0 582175.0p 0
+ 582225.0p {vdd} 584675.0p {vdd} 584725.0p 0 587175.0p 0 587225.0p {vdd} 589675.0p {vdd} 589725.0p 0 592175.0p 0
+ 592225.0p {vdd} 594675.0p {vdd} 594725.0p 0 597175.0p 0 597225.0p {vdd} 599675.0p {vdd} 599725.0p 0 602175.0p 0
+ 602225.0p {vdd} 604675.0p {vdd} 604725.0p 0 607175.0p 0 607225.0p {vdd} 609675.0p {vdd} 609725.0p 0 612175.0p 0
+ 612225.0p {vdd} 614675.0p {vdd} 614725.0p 0 617175.0p 0 617225.0p {vdd} 619675.0p {vdd} 619725.0p 0 622175.0p 0
+ 622225.0p {vdd} 624675.0p {vdd} 624725.0p 0 627175.0p 0 627225.0p {vdd} 629675.0p {vdd} 629725.0p 0 632175.0p 0
+ 632225.0p {vdd} 634675.0p {vdd} 634725.0p 0 637175.0p 0 637225.0p {vdd} 639675.0p {vdd} 639725.0p 0 642175.0p 0
+ 642225.0p {vdd} 644675.0p {vdd} 644725.0p 0 647175.0p 0 647225.0p {vdd} 649675.0p {vdd} 649725.0p 0 652175.0p 0
+ 652225.0p {vdd} 654675.0p {vdd} 654725.0p 0 657175.0p 0 657225.0p {vdd} 659675.0p {vdd} 659725.0p 0 662175.0p 0
+ 662225.0p {vdd} 664675.0p {vdd} 664725.0p 0 667175.0p 0 667225.0p {vdd} 669675.0p {vdd} 669725.0p 0 672175.0p 0
+ 672225.0p {vdd} 674675.0p {vdd} 674725.0p 0 677175.0p 0 677225.0p {vdd} 679675.0p {vdd} 679725.0p 0 682175.0p 0
+ 682225.0p {vdd} 684675.0p {vdd} 684725.0p 0 687175.0p 0 687225.0p {vdd} 689675.0p {vdd} 689725.0p 0 692175.0p 0
+ 692225.0p {vdd} 694675.0p {vdd} 694725.0p 0 697175.0p 0 697225.0p {vdd} 699675.0p {vdd} 699725.0p 0 702175.0p 0
+ 702225.0p {vdd} 704675.0p {vdd} 704725.0p 0 707175.0p 0 707225.0p {vdd} 709675.0p {vdd} 709725.0p 0 712175.0p 0
+ 712225.0p {vdd} 714675.0p {vdd} 714725.0p 0 717175.0p 0 717225.0p {vdd} 719675.0p {vdd} 719725.0p 0 722175.0p 0
+ 722225.0p {vdd} 724675.0p {vdd} 724725.0p 0 727175.0p 0 727225.0p {vdd} 729675.0p {vdd} 729725.0p 0 732175.0p 0
+ 732225.0p {vdd} 734675.0p {vdd} 734725.0p 0 737175.0p 0 737225.0p {vdd} 739675.0p {vdd} 739725.0p 0 742175.0p 0
+ 742225.0p {vdd} 744675.0p {vdd} 744725.0p 0 747175.0p 0 747225.0p {vdd} 749675.0p {vdd} 749725.0p 0 752175.0p 0
+ 752225.0p {vdd} 754675.0p {vdd} 754725.0p 0 757175.0p 0 757225.0p {vdd} 759675.0p {vdd} 759725.0p 0 762175.0p 0
+ 762225.0p {vdd} 764675.0p {vdd} 764725.0p 0 767175.0p 0 767225.0p {vdd} 769675.0p {vdd} 769725.0p 0 772175.0p 0
+ 772225.0p {vdd} 774675.0p {vdd} 774725.0p 0 777175.0p 0 777225.0p {vdd} 779675.0p {vdd} 779725.0p 0 782175.0p 0
+ 782225.0p {vdd} 784675.0p {vdd} 784725.0p 0 787175.0p 0 787225.0p {vdd} 789675.0p {vdd} 789725.0p 0 792175.0p 0
+ 792225.0p {vdd} 794675.0p {vdd} 794725.0p 0 797175.0p 0 797225.0p {vdd} 799675.0p {vdd} 799725.0p 0 802175.0p 0
+ 802225.0p {vdd} 804675.0p {vdd} 804725.0p 0 807175.0p 0 807225.0p {vdd} 809675.0p {vdd} 809725.0p 0 812175.0p 0
+ 812225.0p {vdd} 814675.0p {vdd} 814725.0p 0 817175.0p 0 817225.0p {vdd} 819675.0p {vdd} 819725.0p 0 822175.0p 0
+ 822225.0p {vdd} 824675.0p {vdd} 824725.0p 0 827175.0p 0 827225.0p {vdd} 829675.0p {vdd} 829725.0p 0 832175.0p 0
+ 832225.0p {vdd} 834675.0p {vdd} 834725.0p 0 837175.0p 0 837225.0p {vdd} 839675.0p {vdd} 839725.0p 0 842175.0p 0
+ 842225.0p {vdd} 844675.0p {vdd} 844725.0p 0 847175.0p 0 847225.0p {vdd} 849675.0p {vdd} 849725.0p 0 851830.2p 0
+ 851880.2p {vdd} 853985.3p {vdd} 854035.3p 0 856140.5p 0 856190.5p {vdd} 858295.7p {vdd} 858345.7p 0 860450.9p 0
+ 860500.9p {vdd} 862606.0p {vdd} 862656.0p 0 864761.2p 0 864811.2p {vdd} 866916.4p {vdd} 866966.4p 0 869071.6p 0
+ 869121.6p {vdd} 871226.7p {vdd} 871276.7p 0 873381.9p 0 873431.9p {vdd} 875537.1p {vdd} 875587.1p 0 877692.2p 0
+ 877742.2p {vdd} 879847.4p {vdd} 879897.4p 0 882002.6p 0 882052.6p {vdd} 884157.8p {vdd} 884207.8p 0 886312.9p 0
+ 886362.9p {vdd} 888468.1p {vdd} 888518.1p 0 890623.3p 0 890673.3p {vdd} 892778.4p {vdd} 892828.4p 0 894933.6p 0
+ 894983.6p {vdd} 897088.8p {vdd} 897138.8p 0 899244.0p 0 899294.0p {vdd} 901399.1p {vdd} 901449.1p 0 903554.3p 0
+ 903604.3p {vdd} 905709.5p {vdd} 905759.5p 0 907864.7p 0 907914.7p {vdd} 910019.8p {vdd} 910069.8p 0 912175.0p 0
+ 912225.0p {vdd} 914330.2p {vdd} 914380.2p 0 916485.3p 0 916535.3p {vdd} 918640.5p {vdd} 918690.5p 0 920795.7p 0
+ 920845.7p {vdd} 922950.9p {vdd} 923000.9p 0 925106.0p 0 925156.0p {vdd} 927261.2p {vdd} 927311.2p 0 929416.4p 0
+ 929466.4p {vdd} 931571.6p {vdd} 931621.6p 0 933726.7p 0 933776.7p {vdd} 935881.9p {vdd} 935931.9p 0 938037.1p 0
+ 938087.1p {vdd} 940192.2p {vdd} 940242.2p 0 942347.4p 0 942397.4p {vdd} 944502.6p {vdd} 944552.6p 0 946657.8p 0
+ 946707.8p {vdd} 948812.9p {vdd} 948862.9p 0 950968.1p 0 951018.1p {vdd} 953123.3p {vdd} 953173.3p 0 955278.4p 0
+ 955328.4p {vdd} 957433.6p {vdd} 957483.6p 0 959588.8p 0 959638.8p {vdd} 961744.0p {vdd} 961794.0p 0 963899.1p 0
+ 963949.1p {vdd} 966054.3p {vdd} 966104.3p 0 968209.5p 0 968259.5p {vdd} 970364.7p {vdd} 970414.7p 0 972519.8p 0
+ 972569.8p {vdd} 974675.0p {vdd} 974725.0p 0 976830.2p 0 976880.2p {vdd} 978985.3p {vdd} 979035.3p 0 981140.5p 0
+ 981190.5p {vdd} 983295.7p {vdd} 983345.7p 0 985450.9p 0 985500.9p {vdd} 987606.0p {vdd} 987656.0p 0 989761.2p 0
+ 989811.2p {vdd} 991916.4p {vdd} 991966.4p 0 994071.6p 0 994121.6p {vdd} 996226.7p {vdd} 996276.7p 0 998381.9p 0
+ 998431.9p {vdd} 1000537.1p {vdd} 1000587.1p 0 1002692.2p 0 1002742.2p {vdd} 1004847.4p {vdd} 1004897.4p 0 1007002.6p 0
+ 1007052.6p {vdd} 1009157.8p {vdd} 1009207.8p 0 1011312.9p 0 1011362.9p {vdd} 1013468.1p {vdd} 1013518.1p 0 1015623.3p 0
+ 1015673.3p {vdd} 1017778.4p {vdd} 1017828.4p 0 1019933.6p 0 1019983.6p {vdd} 1022088.8p {vdd} 1022138.8p 0 1024244.0p 0
+ 1024294.0p {vdd} 1026399.1p {vdd} 1026449.1p 0 1028554.3p 0 1028604.3p {vdd} 1030709.5p {vdd} 1030759.5p 0 1032864.7p 0
+ 1032914.7p {vdd} 1035019.8p {vdd} 1035069.8p 0 1037175.0p 0 1037225.0p {vdd} 1039330.2p {vdd} 1039380.2p 0 1041485.3p 0
+ 1041535.3p {vdd} 1043640.5p {vdd} 1043690.5p 0 1045795.7p 0 1045845.7p {vdd} 1047950.9p {vdd} 1048000.9p 0 1050106.0p 0
+ 1050156.0p {vdd} 1052261.2p {vdd} 1052311.2p 0 1054416.4p 0 1054466.4p {vdd} 1056571.6p {vdd} 1056621.6p 0 1058726.7p 0
+ 1058776.7p {vdd} 1060881.9p {vdd} 1060931.9p 0 1063037.1p 0 1063087.1p {vdd} 1065192.2p {vdd} 1065242.2p 0 1067347.4p 0
+ 1067397.4p {vdd} 1069502.6p {vdd} 1069552.6p 0 1072002.6p 0 1072052.6p {vdd}
+ )
Xdrive_fb fb_source fb vdd 0 bench_inv
Vgate_source gate_source 0 pwl(
+ 0.0p {vdd} 600925.0p {vdd} 600975.0p 0 665925.0p 0 665975.0p {vdd} 710925.0p {vdd} 710975.0p 0 820925.0p 0
+ 820975.0p {vdd} 867994.0p {vdd} 868044.0p 0 949890.5p 0 949940.5p {vdd} 988683.6p {vdd} 988733.6p 0 1049028.4p 0
+ 1049078.4p {vdd}
+ )
Xdrive_gate gate_source gate vdd 0 bench_inv
Vclear_source clear_source 0 pwl(
+ 0.0p {vdd} 1975.0p {vdd} 2025.0p 0 13975.0p 0 14025.0p {vdd} 20175.0p {vdd} 20225.0p 0 21175.0p 0
+ 21225.0p {vdd} 25175.0p {vdd} 25225.0p 0 26175.0p 0 26225.0p {vdd} 30175.0p {vdd} 30225.0p 0 31175.0p 0
+ 31225.0p {vdd} 35175.0p {vdd} 35225.0p 0 36175.0p 0 36225.0p {vdd} 40175.0p {vdd} 40225.0p 0 41175.0p 0
+ 41225.0p {vdd} 45175.0p {vdd} 45225.0p 0 46175.0p 0 46225.0p {vdd} 50175.0p {vdd} 50225.0p 0 51175.0p 0
+ 51225.0p {vdd} 55175.0p {vdd} 55225.0p 0 56175.0p 0 56225.0p {vdd} 60175.0p {vdd} 60225.0p 0 61175.0p 0
+ 61225.0p {vdd} 65175.0p {vdd} 65225.0p 0 66175.0p 0 66225.0p {vdd} 70175.0p {vdd} 70225.0p 0 71175.0p 0
+ 71225.0p {vdd} 75175.0p {vdd} 75225.0p 0 76175.0p 0 76225.0p {vdd} 80175.0p {vdd} 80225.0p 0 81175.0p 0
+ 81225.0p {vdd} 85175.0p {vdd} 85225.0p 0 86175.0p 0 86225.0p {vdd} 90175.0p {vdd} 90225.0p 0 91175.0p 0
+ 91225.0p {vdd} 95175.0p {vdd} 95225.0p 0 96175.0p 0 96225.0p {vdd} 100175.0p {vdd} 100225.0p 0 101175.0p 0
+ 101225.0p {vdd} 105175.0p {vdd} 105225.0p 0 106175.0p 0 106225.0p {vdd} 110175.0p {vdd} 110225.0p 0 111175.0p 0
+ 111225.0p {vdd} 115175.0p {vdd} 115225.0p 0 116175.0p 0 116225.0p {vdd} 120175.0p {vdd} 120225.0p 0 121175.0p 0
+ 121225.0p {vdd} 125175.0p {vdd} 125225.0p 0 126175.0p 0 126225.0p {vdd} 130175.0p {vdd} 130225.0p 0 131175.0p 0
+ 131225.0p {vdd} 135175.0p {vdd} 135225.0p 0 136175.0p 0 136225.0p {vdd} 140175.0p {vdd} 140225.0p 0 141175.0p 0
+ 141225.0p {vdd} 145175.0p {vdd} 145225.0p 0 146175.0p 0 146225.0p {vdd} 150175.0p {vdd} 150225.0p 0 151175.0p 0
+ 151225.0p {vdd} 155175.0p {vdd} 155225.0p 0 156175.0p 0 156225.0p {vdd} 160175.0p {vdd} 160225.0p 0 161175.0p 0
+ 161225.0p {vdd} 165175.0p {vdd} 165225.0p 0 166175.0p 0 166225.0p {vdd} 170175.0p {vdd} 170225.0p 0 171175.0p 0
+ 171225.0p {vdd} 175175.0p {vdd} 175225.0p 0 176175.0p 0 176225.0p {vdd} 180175.0p {vdd} 180225.0p 0 181175.0p 0
+ 181225.0p {vdd} 185175.0p {vdd} 185225.0p 0 186175.0p 0 186225.0p {vdd} 190175.0p {vdd} 190225.0p 0 191175.0p 0
+ 191225.0p {vdd} 195175.0p {vdd} 195225.0p 0 196175.0p 0 196225.0p {vdd} 200175.0p {vdd} 200225.0p 0 201175.0p 0
+ 201225.0p {vdd} 205175.0p {vdd} 205225.0p 0 206175.0p 0 206225.0p {vdd} 210175.0p {vdd} 210225.0p 0 211175.0p 0
+ 211225.0p {vdd} 215175.0p {vdd} 215225.0p 0 216175.0p 0 216225.0p {vdd} 220175.0p {vdd} 220225.0p 0 221175.0p 0
+ 221225.0p {vdd} 225175.0p {vdd} 225225.0p 0 226175.0p 0 226225.0p {vdd} 230175.0p {vdd} 230225.0p 0 231175.0p 0
+ 231225.0p {vdd} 235175.0p {vdd} 235225.0p 0 236175.0p 0 236225.0p {vdd} 240175.0p {vdd} 240225.0p 0 241175.0p 0
+ 241225.0p {vdd} 245175.0p {vdd} 245225.0p 0 246175.0p 0 246225.0p {vdd} 250175.0p {vdd} 250225.0p 0 251175.0p 0
+ 251225.0p {vdd} 255175.0p {vdd} 255225.0p 0 256175.0p 0 256225.0p {vdd} 260175.0p {vdd} 260225.0p 0 261175.0p 0
+ 261225.0p {vdd} 265175.0p {vdd} 265225.0p 0 266175.0p 0 266225.0p {vdd} 270175.0p {vdd} 270225.0p 0 271175.0p 0
+ 271225.0p {vdd} 275175.0p {vdd} 275225.0p 0 276175.0p 0 276225.0p {vdd} 280175.0p {vdd} 280225.0p 0 281175.0p 0
+ 281225.0p {vdd} 285175.0p {vdd} 285225.0p 0 286175.0p 0 286225.0p {vdd} 290175.0p {vdd} 290225.0p 0 291175.0p 0
+ 291225.0p {vdd} 295175.0p {vdd} 295225.0p 0 296175.0p 0 296225.0p {vdd} 300175.0p {vdd} 300225.0p 0 301175.0p 0
+ 301225.0p {vdd} 305175.0p {vdd} 305225.0p 0 306175.0p 0 306225.0p {vdd} 310175.0p {vdd} 310225.0p 0 311175.0p 0
+ 311225.0p {vdd} 315175.0p {vdd} 315225.0p 0 316175.0p 0 316225.0p {vdd} 320175.0p {vdd} 320225.0p 0 321175.0p 0
+ 321225.0p {vdd} 325175.0p {vdd} 325225.0p 0 326175.0p 0 326225.0p {vdd} 330175.0p {vdd} 330225.0p 0 331175.0p 0
+ 331225.0p {vdd} 335175.0p {vdd} 335225.0p 0 336175.0p 0 336225.0p {vdd} 340175.0p {vdd} 340225.0p 0 341175.0p 0
+ 341225.0p {vdd} 345175.0p {vdd} 345225.0p 0 346175.0p 0 346225.0p {vdd} 350175.0p {vdd} 350225.0p 0 351175.0p 0
+ 351225.0p {vdd} 355175.0p {vdd} 355225.0p 0 356175.0p 0 356225.0p {vdd} 360175.0p {vdd} 360225.0p 0 361175.0p 0
+ 361225.0p {vdd} 365175.0p {vdd} 365225.0p 0 366175.0p 0 366225.0p {vdd} 370175.0p {vdd} 370225.0p 0 371175.0p 0
+ 371225.0p {vdd} 375175.0p {vdd} 375225.0p 0 376175.0p 0 376225.0p {vdd} 380175.0p {vdd} 380225.0p 0 381175.0p 0
+ 381225.0p {vdd} 385175.0p {vdd} 385225.0p 0 386175.0p 0 386225.0p {vdd} 390175.0p {vdd} 390225.0p 0 391175.0p 0
+ 391225.0p {vdd} 395175.0p {vdd} 395225.0p 0 396175.0p 0 396225.0p {vdd} 400175.0p {vdd} 400225.0p 0 401175.0p 0
+ 401225.0p {vdd} 405175.0p {vdd} 405225.0p 0 406175.0p 0 406225.0p {vdd} 410175.0p {vdd} 410225.0p 0 411175.0p 0
+ 411225.0p {vdd} 415175.0p {vdd} 415225.0p 0 416175.0p 0 416225.0p {vdd} 420175.0p {vdd} 420225.0p 0 421175.0p 0
+ 421225.0p {vdd} 425175.0p {vdd} 425225.0p 0 426175.0p 0 426225.0p {vdd} 430175.0p {vdd} 430225.0p 0 431175.0p 0
+ 431225.0p {vdd} 435175.0p {vdd} 435225.0p 0 436175.0p 0 436225.0p {vdd} 440175.0p {vdd} 440225.0p 0 441175.0p 0
+ 441225.0p {vdd} 445175.0p {vdd} 445225.0p 0 446175.0p 0 446225.0p {vdd} 450175.0p {vdd} 450225.0p 0 451175.0p 0
+ 451225.0p {vdd} 455175.0p {vdd} 455225.0p 0 456175.0p 0 456225.0p {vdd} 460175.0p {vdd} 460225.0p 0 461175.0p 0
+ 461225.0p {vdd} 465175.0p {vdd} 465225.0p 0 466175.0p 0 466225.0p {vdd} 470175.0p {vdd} 470225.0p 0 471175.0p 0
+ 471225.0p {vdd} 475175.0p {vdd} 475225.0p 0 476175.0p 0 476225.0p {vdd} 480175.0p {vdd} 480225.0p 0 481175.0p 0
+ 481225.0p {vdd} 485175.0p {vdd} 485225.0p 0 486175.0p 0 486225.0p {vdd} 490175.0p {vdd} 490225.0p 0 491175.0p 0
+ 491225.0p {vdd} 495175.0p {vdd} 495225.0p 0 496175.0p 0 496225.0p {vdd} 500175.0p {vdd} 500225.0p 0 501175.0p 0
+ 501225.0p {vdd} 505175.0p {vdd} 505225.0p 0 506175.0p 0 506225.0p {vdd} 510175.0p {vdd} 510225.0p 0 511175.0p 0
+ 511225.0p {vdd} 515175.0p {vdd} 515225.0p 0 516175.0p 0 516225.0p {vdd} 520175.0p {vdd} 520225.0p 0 521175.0p 0
+ 521225.0p {vdd} 525175.0p {vdd} 525225.0p 0 526175.0p 0 526225.0p {vdd} 530175.0p {vdd} 530225.0p 0 531175.0p 0
+ 531225.0p {vdd} 535175.0p {vdd} 535225.0p 0 536175.0p 0 536225.0p {vdd} 540175.0p {vdd} 540225.0p 0 541175.0p 0
+ 541225.0p {vdd} 545175.0p {vdd} 545225.0p 0 546175.0p 0 546225.0p {vdd} 550175.0p {vdd} 550225.0p 0 551175.0p 0
+ 551225.0p {vdd} 555175.0p {vdd} 555225.0p 0 556175.0p 0 556225.0p {vdd} 560175.0p {vdd} 560225.0p 0 561175.0p 0
+ 561225.0p {vdd} 565175.0p {vdd} 565225.0p 0 566175.0p 0 566225.0p {vdd} 582175.0p {vdd} 582225.0p 0 592175.0p 0
+ 592225.0p {vdd} 691925.0p {vdd} 691975.0p 0 701925.0p 0 701975.0p {vdd} 851830.2p {vdd} 851880.2p 0 861830.2p 0
+ 861880.2p {vdd} 972442.2p {vdd} 972492.2p 0 982442.2p 0 982492.2p {vdd}
+ )
Xdrive_clear clear_source clear vdd 0 bench_inv

* detector and monitor
Xpfd ref fb pfd_en up upb dn dnb vdd 0 pfd
Xmon ref up dn fb gate clear flag_up flag_dn cnt_clk cnt_q0 cnt_q1 vdd 0 monitor

* wire loads as in the top level, and 10 fF of pump input on each pump line
Cw_ref ref 0 10f
Cw_fb fb 0 12f
Cload_up up 0 16f
Cload_dn dn 0 16f
Cload_upb upb 0 14f
Cload_dnb dnb 0 14f
Cload_flags_up flag_up 0 5f
Cload_flags_dn flag_dn 0 5f
Cload_cnt_clk cnt_clk 0 5f
Cload_cnt_q0 cnt_q0 0 5f
Cload_cnt_q1 cnt_q1 0 5f

.options method=trap
.control
set num_threads=1
tran 10p 1075.838n
linearize v(vdd) v(flag_up) v(flag_dn) v(cnt_clk) v(cnt_q0) v(cnt_q1)
let half = mean(v(vdd))/2
let step = time[1] - time[0]
let n = length(time)
let fu = v(flag_up) gt half
let fd = v(flag_dn) gt half

* read both flags in each test cycle
compose offset values 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 50 60 70 80 90 100 110 120 130 140 150 160 170 180 190 200 210 220 230 240 250 50 50 50 50 50 50 50 50 50 50 50 50 50 50 50 50 250 250 250 250 250 250 250 250 250 250 250 250 250 250 250 250 50 50 50 50 50 50 50 50 50 50 50 50 50 50 50 50 250 250 250 250 250 250 250 250 250 250 250 250 250 250 250 250
compose lead values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0
let read = 20.000e-9 + 5e-9*vector(106)
let index = floor(read/step + 0.5)
let threshold_up_ps = 999
let threshold_dn_ps = 999
let false_flags = 0
let missed_flags = 0
let i = 0
while i < length(offset)
  let up_seen = fu[index[i]]
  let dn_seen = fd[index[i]]
  let o = offset[i]
  let ref_leads = lead[i]
  if i < 42
    if ref_leads > 0.5
      if up_seen > 0.5
        if o < threshold_up_ps
          let threshold_up_ps = o
        end
      end
    else
      if dn_seen > 0.5
        if o < threshold_dn_ps
          let threshold_dn_ps = o
        end
      end
    end
  else
    if o < 100
      let false_flags = false_flags + up_seen + dn_seen
    else
      let missed_flags = missed_flags + 1 - ref_leads*up_seen - (1 - ref_leads)*dn_seen
    end
  end
  let i = i + 1
end

* check that flag_up rises within two cycles of the stopped fb
let stopped_fb_missed = 1 - fu[floor(576.7000e-9/step + 0.5)]

* rebuild each gated count from the counter clock and the Johnson state
let hi = v(cnt_clk) gt half
let q0 = v(cnt_q0) gt half
let q1 = v(cnt_q1) gt half
let later = hi[1,n-1]
let earlier = hi[0,n-2]
let moment = time[1,n-1]
let rise = (later - earlier) gt 0.5
let count_errors = 0
* decode q1 q0 = 00, 01, 11 and 10 as 0, 1, 2 and -1, since cnt_clk rose on entering 10
let window = (moment gt 592.2000e-9) and (moment lt 690.9500e-9)
let edges = floor(mean(rise * window) * (n-1) + 0.5)
let r = floor(690.9500e-9/step + 0.5)
let state = q0[r] + 2*q1[r]
let low = (state eq 1) + 2*(state eq 3) - (state eq 2)
let counted = 4*edges + low
echo count 13 read $&counted
let count_errors = count_errors + (counted ne 13)
let window = (moment gt 701.9500e-9) and (moment lt 845.9500e-9)
let edges = floor(mean(rise * window) * (n-1) + 0.5)
let r = floor(845.9500e-9/step + 0.5)
let state = q0[r] + 2*q1[r]
let low = (state eq 1) + 2*(state eq 3) - (state eq 2)
let counted = 4*edges + low
echo count 22 read $&counted
let count_errors = count_errors + (counted ne 22)
let window = (moment gt 861.8552e-9) and (moment lt 971.4672e-9)
let edges = floor(mean(rise * window) * (n-1) + 0.5)
let r = floor(971.4672e-9/step + 0.5)
let state = q0[r] + 2*q1[r]
let low = (state eq 1) + 2*(state eq 3) - (state eq 2)
let counted = 4*edges + low
echo count 19 read $&counted
let count_errors = count_errors + (counted ne 19)
let window = (moment gt 982.4672e-9) and (moment lt 1070.6052e-9)
let edges = floor(mean(rise * window) * (n-1) + 0.5)
let r = floor(1070.6052e-9/step + 0.5)
let state = q0[r] + 2*q1[r]
let low = (state eq 1) + 2*(state eq 3) - (state eq 2)
let counted = 4*edges + low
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
