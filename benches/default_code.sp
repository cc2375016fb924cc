* ==============================================================================
* default_code.sp  trim pins tied to the default code
* ==============================================================================
* Code 13 (01101) gives the cutoff nearest 500 kHz at tt. Every deck that does
* not trim ties the pins of dorail or dorail_network here.
vtrim0  trim0   0       {vdd}
vtrim1  trim1   0       0
vtrim2  trim2   0       {vdd}
vtrim3  trim3   0       {vdd}
vtrim4  trim4   0       0
