* MIM mismatch of single units against one m = 256 instance

* ==============================================================================
* mim_mismatch.spice   one mismatch draw of 256 units, two ways
* ==============================================================================

* The array schematic draws C256 as one instance with m = 256 and
* mult = 256, the extraction as 256 instances. Over mismatch samples both
* must scatter alike, about 0.014 % of C256.

vone  one_src 0 dc 0 ac 1
rone  one_src one 1
vall  all_src 0 dc 0 ac 1
rall  all_src all 1

* single units
xcs000 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs001 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs002 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs003 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs004 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs005 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs006 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs007 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs008 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs009 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs010 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs011 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs012 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs013 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs014 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs015 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs016 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs017 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs018 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs019 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs020 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs021 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs022 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs023 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs024 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs025 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs026 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs027 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs028 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs029 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs030 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs031 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs032 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs033 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs034 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs035 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs036 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs037 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs038 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs039 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs040 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs041 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs042 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs043 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs044 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs045 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs046 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs047 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs048 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs049 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs050 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs051 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs052 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs053 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs054 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs055 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs056 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs057 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs058 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs059 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs060 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs061 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs062 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs063 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs064 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs065 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs066 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs067 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs068 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs069 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs070 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs071 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs072 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs073 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs074 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs075 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs076 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs077 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs078 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs079 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs080 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs081 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs082 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs083 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs084 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs085 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs086 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs087 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs088 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs089 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs090 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs091 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs092 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs093 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs094 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs095 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs096 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs097 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs098 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs099 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs100 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs101 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs102 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs103 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs104 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs105 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs106 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs107 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs108 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs109 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs110 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs111 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs112 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs113 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs114 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs115 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs116 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs117 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs118 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs119 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs120 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs121 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs122 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs123 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs124 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs125 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs126 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs127 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs128 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs129 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs130 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs131 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs132 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs133 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs134 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs135 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs136 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs137 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs138 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs139 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs140 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs141 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs142 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs143 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs144 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs145 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs146 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs147 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs148 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs149 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs150 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs151 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs152 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs153 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs154 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs155 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs156 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs157 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs158 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs159 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs160 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs161 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs162 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs163 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs164 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs165 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs166 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs167 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs168 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs169 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs170 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs171 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs172 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs173 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs174 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs175 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs176 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs177 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs178 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs179 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs180 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs181 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs182 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs183 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs184 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs185 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs186 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs187 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs188 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs189 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs190 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs191 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs192 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs193 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs194 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs195 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs196 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs197 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs198 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs199 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs200 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs201 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs202 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs203 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs204 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs205 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs206 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs207 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs208 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs209 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs210 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs211 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs212 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs213 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs214 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs215 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs216 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs217 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs218 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs219 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs220 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs221 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs222 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs223 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs224 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs225 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs226 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs227 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs228 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs229 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs230 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs231 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs232 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs233 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs234 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs235 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs236 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs237 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs238 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs239 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs240 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs241 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs242 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs243 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs244 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs245 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs246 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs247 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs248 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs249 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs250 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs251 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs252 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs253 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs254 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xcs255 one 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1

* one instance
xcg all 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256

.control
set num_threads=1
ac lin 1 1meg 1meg
let single_ff = mag(i(vone)) / (2 * pi * 1e6) * 1e15
let group_ff  = mag(i(vall)) / (2 * pi * 1e6) * 1e15
echo "single_ff = $&single_ff"
echo "group_ff = $&group_ff"
.endc
.end
