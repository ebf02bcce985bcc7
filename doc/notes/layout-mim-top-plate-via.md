# MIM top plates lifted beside the cap contact

Via4 drawn straight onto the top plates of the fixed and bank capacitors gave 62 Magic errors "Can't overlap those layers" and 62 "This layer can't abut or partially overlap between subcells" (full rules). The kit's MIM cell fills its top plate with its own cap contact (mimcc), and Magic lets no other via stack on that contact.

The top plates of each bank column are now joined by a metal4 strip that carries on past the end of the column to a via4 clear of every plate. The fixed capacitors join the metal4 tank bars of the pair, and the varactor coupling capacitors have a short metal4 tab, each with its via4 outside the plate.
