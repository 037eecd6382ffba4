/* Oxtrel C interface */
#ifndef OXTREL_CAPI_H
#define OXTREL_CAPI_H

#ifdef __cplusplus
extern "C" {
#endif

typedef struct oxtrel_cell oxtrel_cell;

/* parameters: "name=value" pairs separated by ';' or NULL */
oxtrel_cell* oxtrel_build(const char* cell_text, const char* rules_path, const char* parameters);
void oxtrel_free(oxtrel_cell* cell);
const char* oxtrel_last_error(void);

const char* oxtrel_name(const oxtrel_cell* cell);
long long oxtrel_width(const oxtrel_cell* cell);
long long oxtrel_height(const oxtrel_cell* cell);
int oxtrel_rect_count(const oxtrel_cell* cell);
/* box receives x0, y0, x1, y1 in database units */
int oxtrel_rect(const oxtrel_cell* cell, int index, int* layer, int* datatype, long long* box);
int oxtrel_label_count(const oxtrel_cell* cell);
int oxtrel_label(const oxtrel_cell* cell, int index, int* layer, int* datatype, long long* xy,
                 const char** text);

#ifdef __cplusplus
}
#endif

#endif
