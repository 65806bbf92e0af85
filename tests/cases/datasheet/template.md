# Test sheet

From {{run}}.

| Row | Limit | Worst | At |
|---|---|---|---|
| lock | {{limit:lock_time}} | {{worst:lock_time|.2f}} | {{at:lock_time}} |
| bandwidth | {{limit:bandwidth}} | {{worst:bandwidth|.1f}} | {{at:bandwidth}} |
| nor | {{limit:nor_high}} | {{worst:nor_high|.0f}} | {{at:nor_high}} |
| pulse | {{limit:glitch_pulse}} | | |

Jitter {{model.jitter_ps@typical|.2f}} ps at typical, at most {{max:model.jitter_ps|.2f}} ps ({{argmax:model.jitter_ps}}),
at least {{min:model.jitter_ps|.2f}} ps ({{argmin:model.jitter_ps}}). NOR ck to out {{nor.ck_to_div_ps@slow_temp_125|.0f}} ps.
Area {{area:kr_dco|.0f}} um2.
Drawn {{report:kr_presc_nor.area_um2|.2f}} um2, drawn counter alone {{kr_presc_nor_nor.f_max_mhz@slow_temp_125|.0f}} MHz.
{{text:area_rows}}
Sum {{sum:model.jitter_ps@typical+max:model.jitter_ps+report:kr_presc_nor.area_um2|.2f}}.
