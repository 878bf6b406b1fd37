import klayout.db as db

from view import styled_view

CELLS = ['preamp_stage1', 'preamp_stage2', 'preamp_stage3', 'preamp_stage4', 'comparator', 'bias', 'output_driver',
         'divider', 'watch', 'polder_watch']
# Cells with rhigh are judged from the GDS that their script writes, and the others from Magic's.
SCRIPT_GDS = {'divider', 'watch', 'polder_watch'}
WIDTH = 900

for cell in CELLS:
    view = styled_view(('build/layout/%s.gds' if cell in SCRIPT_GDS else 'build/extracted/%s.gds') % cell)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options('doc/layout/%s.png' % cell, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print('wrote doc/layout/%s.png' % cell)
