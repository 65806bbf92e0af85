# Fallback bench failed divide by 4 near 1.1 GHz at typical

## Seen

The first version of the search in `benches/fallback.sp` marked divide by 4 as failing from about 1.1 GHz at typical, although every period of the waveform held 4 ck periods.

## Cause

The deck's own check counts rising edges of `out` at 10 %, 50 % and 90 % of the supply and requires the three counts to agree, which rejects runt pulses. At some frequencies the last rising edge of the run crossed 50 % but ended before it reached 90 %, so the counts differed by one.

## Fix

The check window now closes one ck period before the end of the run. The post script judges every run again from its waveform and refuses a range whose ends are not resolved to 30 MHz, so a wrong steering verdict shows as an error rather than as a low figure.
