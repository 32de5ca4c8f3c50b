/* Field solver */

#include <tcl.h>
#include <math.h>
#include <stdarg.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#ifndef SHOAL_FD_SOURCE
#define SHOAL_FD_SOURCE "unknown"
#endif

#define EPSILON0 8.8541878128e-3 /* fF/um */
#define MERGE 1e-9               /* um: key lines closer than this are one line */
#define FEATURE 1e-6             /* um: the least width, height or gap */
#define NODES_MAX 4000000

enum { FREE = -2, GROUND = -1 };

typedef struct {
    Tcl_Obj *name;
    double x0, x1, z0, z1;
    int i0, i1, k0, k1;
} Conductor;

typedef struct {
    double z0, z1, er;
} Dielectric;

typedef struct {
    double *v;
    int n, size;
} Lines;

typedef struct {
    int refine, matrix, maxiter, cells;
    double tolerance, ratio;
    Tcl_Obj *victim;
} Options;

typedef struct {
    double box[4];
    Conductor *conductors;
    int nconductors;
    Dielectric *dielectrics;
    int ndielectrics;
} Section;

typedef struct {
    Lines x, z;
    int nx, nz, nodes, unknowns;
    int *owner;
    double *east, *north, *diagonal, *pivot, *epsilon;
    double h0;
} Grid;

static int fail(Tcl_Interp *interp, const char *code, const char *message)
{
    Tcl_SetObjResult(interp, Tcl_NewStringObj(message, -1));
    Tcl_SetErrorCode(interp, "SHOAL", "FD", code, NULL);
    return TCL_ERROR;
}

static int failf(Tcl_Interp *interp, const char *code, const char *format, ...)
{
    char buffer[512];
    va_list ap;
    va_start(ap, format);
    vsnprintf(buffer, sizeof buffer, format, ap);
    va_end(ap);
    return fail(interp, code, buffer);
}

static void *allocate(size_t count, size_t size)
{
    if (count == 0) {
        count = 1;
    }
    return calloc(count, size);
}

/* Line lists */

static int lines_add(Lines *lines, double value)
{
    if (lines->n == lines->size) {
        int size = lines->size ? 2 * lines->size : 64;
        double *v = realloc(lines->v, (size_t)size * sizeof *v);
        if (!v) {
            return 0;
        }
        lines->v = v;
        lines->size = size;
    }
    lines->v[lines->n++] = value;
    return 1;
}

static int compare_double(const void *a, const void *b)
{
    double x = *(const double *)a, y = *(const double *)b;
    return (x > y) - (x < y);
}

static void lines_merge(Lines *lines)
{
    int i, m = 0;
    qsort(lines->v, (size_t)lines->n, sizeof(double), compare_double);
    for (i = 0; i < lines->n; i++) {
        if (m == 0 || lines->v[i] - lines->v[m - 1] > MERGE) {
            lines->v[m++] = lines->v[i];
        }
    }
    lines->n = m;
}

static int lines_find(const Lines *lines, double value)
{
    int lo = 0, hi = lines->n - 1;
    while (lo <= hi) {
        int mid = (lo + hi) / 2;
        if (fabs(lines->v[mid] - value) <= MERGE) {
            return mid;
        }
        if (lines->v[mid] < value) {
            lo = mid + 1;
        } else {
            hi = mid - 1;
        }
    }
    return -1;
}

/* Graded filling of one interval */

/* Cells grow away from the nearest source line (a conductor edge or the plane) as
 * h = h0 + g d, with g = ln(ratio), so that neighbouring cells differ by the ratio at most.
 * A dielectric interface is a grid line but seeds no fine cells, so that the stack far above
 * the wires costs few nodes. Cell edges follow the integral of 1/h, so that they move
 * continuously with the interval's ends; only the count jumps. */
typedef struct {
    double h0, g, left, right;
    int has_left, has_right;
} Grade;

static double grade_from_left(const Grade *s, double x)
{
    return log1p(s->g * (x - s->left) / s->h0) / s->g;
}

static double grade_from_right(const Grade *s, double x)
{
    return log1p(s->g * (s->right - x) / s->h0) / s->g;
}

/* The turning point, where the nearest source changes side */
static double grade_middle(const Grade *s)
{
    if (s->has_left && s->has_right) {
        return 0.5 * (s->left + s->right);
    }
    return s->has_left ? HUGE_VAL : -HUGE_VAL;
}

/* Cell count from a to x */
static double grade_count(const Grade *s, double a, double x)
{
    double m = grade_middle(s);
    if (x <= m) {
        return grade_from_left(s, x) - grade_from_left(s, a);
    }
    if (a >= m) {
        return grade_from_right(s, a) - grade_from_right(s, x);
    }
    return grade_from_left(s, m) - grade_from_left(s, a) + grade_from_right(s, m) -
           grade_from_right(s, x);
}

/* The point at cell count t from a */
static double grade_point(const Grade *s, double a, double t)
{
    double m = grade_middle(s), before = 0.0;
    if (a < m) {
        double x;
        if (m < HUGE_VAL) {
            before = grade_count(s, a, m);
        }
        if (m == HUGE_VAL || t <= before) {
            x = s->left + s->h0 * expm1(s->g * (t + grade_from_left(s, a))) / s->g;
            return x;
        }
        t -= before;
        a = m;
    }
    return s->right - s->h0 * expm1(s->g * (grade_from_right(s, a) - t)) / s->g;
}

static int fill_interval(Lines *out, double a, double b, const Grade *grade)
{
    double total = grade_count(grade, a, b), step;
    int n, i;

    n = (int)ceil(total);
    if (n < 1) {
        n = 1;
    }
    step = total / n;
    for (i = 1; i < n; i++) {
        if (!lines_add(out, grade_point(grade, a, i * step))) {
            return 0;
        }
    }
    return lines_add(out, b);
}

/* The narrowest interval between key lines of which one end is a source */
static double narrowest(const Lines *keys, const Lines *sources)
{
    double least = HUGE_VAL;
    int j;
    for (j = 0; j + 1 < keys->n; j++) {
        if (lines_find(sources, keys->v[j]) >= 0 || lines_find(sources, keys->v[j + 1]) >= 0) {
            least = fmin(least, keys->v[j + 1] - keys->v[j]);
        }
    }
    return least;
}

/* Fill between the key lines, grading from the sources among them */
static int fill_lines(Lines *out, const Lines *keys, const Lines *sources, double h0, double g,
                      int refine)
{
    Lines coarse = {0};
    int j, r, s = 0, ok = 1;

    ok = lines_add(&coarse, keys->v[0]);
    for (j = 0; ok && j + 1 < keys->n; j++) {
        double a = keys->v[j], b = keys->v[j + 1];
        Grade grade = {h0, g, 0.0, 0.0, 0, 0};

        /* Find the nearest sources at or before a and at or after b */
        while (s < sources->n && sources->v[s] <= a + MERGE) {
            s++;
        }
        if (s > 0) {
            grade.left = sources->v[s - 1];
            grade.has_left = 1;
        }
        if (s < sources->n && sources->v[s] >= b - MERGE) {
            grade.right = sources->v[s];
            grade.has_right = 1;
        }
        if (!grade.has_left && !grade.has_right) {
            free(coarse.v);
            return 0;
        }
        ok = fill_interval(&coarse, a, b, &grade);
    }

    /* Halve every cell for -refine 2, and so on */
    if (ok) {
        ok = lines_add(out, coarse.v[0]);
    }
    for (j = 0; ok && j + 1 < coarse.n; j++) {
        double a = coarse.v[j], b = coarse.v[j + 1];
        for (r = 1; ok && r < refine; r++) {
            ok = lines_add(out, a + (b - a) * r / refine);
        }
        if (ok) {
            ok = lines_add(out, b);
        }
    }
    free(coarse.v);
    return ok;
}

/* Argument parsing */

static int get_numbers(Tcl_Interp *interp, int count, Tcl_Obj *const items[], double *values,
                       const char *what)
{
    int i;
    for (i = 0; i < count; i++) {
        if (Tcl_GetDoubleFromObj(NULL, items[i], &values[i]) != TCL_OK || !isfinite(values[i])) {
            return failf(interp, "ARGUMENT", "%s: \"%s\" is not a finite number", what,
                         Tcl_GetString(items[i]));
        }
    }
    return TCL_OK;
}

static int get_doubles(Tcl_Interp *interp, Tcl_Obj *list, int count, double *values,
                       const char *what)
{
    Tcl_Obj **items;
    int n;
    if (Tcl_ListObjGetElements(interp, list, &n, &items) != TCL_OK) {
        Tcl_SetErrorCode(interp, "SHOAL", "FD", "ARGUMENT", NULL);
        return TCL_ERROR;
    }
    if (n != count) {
        return failf(interp, "ARGUMENT", "%s: expected %d numbers, got %d", what, count, n);
    }
    return get_numbers(interp, n, items, values, what);
}

/* Look a key up without leaking the key object */
static int dict_get(Tcl_Interp *interp, Tcl_Obj *dict, const char *key, Tcl_Obj **value)
{
    Tcl_Obj *name = Tcl_NewStringObj(key, -1);
    int status;
    Tcl_IncrRefCount(name);
    status = Tcl_DictObjGet(interp, dict, name, value);
    Tcl_DecrRefCount(name);
    if (status != TCL_OK) {
        Tcl_SetErrorCode(interp, "SHOAL", "FD", "ARGUMENT", NULL);
    }
    return status;
}

static int parse_section(Tcl_Interp *interp, Tcl_Obj *dict, Section *section)
{
    Tcl_Obj *box, *conductors, *dielectrics, **items;
    int n, i, j;

    if (dict_get(interp, dict, "box", &box) != TCL_OK ||
        dict_get(interp, dict, "conductors", &conductors) != TCL_OK ||
        dict_get(interp, dict, "dielectrics", &dielectrics) != TCL_OK) {
        return TCL_ERROR;
    }
    if (!box || !conductors || !dielectrics) {
        return fail(interp, "ARGUMENT", "section: keys box, conductors and dielectrics are required");
    }

    /* Read the box */
    if (get_doubles(interp, box, 4, section->box, "box {x0 x1 z0 z1}") != TCL_OK) {
        return TCL_ERROR;
    }
    if (section->box[1] - section->box[0] < FEATURE || section->box[3] - section->box[2] < FEATURE) {
        return fail(interp, "GEOMETRY", "box {x0 x1 z0 z1}: x1 must exceed x0 and z1 must exceed z0");
    }

    /* Read the conductors */
    if (Tcl_ListObjGetElements(interp, conductors, &n, &items) != TCL_OK) {
        Tcl_SetErrorCode(interp, "SHOAL", "FD", "ARGUMENT", NULL);
        return TCL_ERROR;
    }
    if (n < 1) {
        return fail(interp, "ARGUMENT", "conductors: the list is empty");
    }
    section->conductors = allocate((size_t)n, sizeof(Conductor));
    if (!section->conductors) {
        return fail(interp, "MEMORY", "out of memory");
    }
    section->nconductors = n;
    for (i = 0; i < n; i++) {
        Conductor *c = &section->conductors[i];
        Tcl_Obj **fields;
        int m;
        double v[4];
        if (Tcl_ListObjGetElements(interp, items[i], &m, &fields) != TCL_OK) {
            Tcl_SetErrorCode(interp, "SHOAL", "FD", "ARGUMENT", NULL);
            return TCL_ERROR;
        }
        if (m != 5) {
            return failf(interp, "ARGUMENT", "conductor %d: expected {name x0 x1 z0 z1}, got %d words",
                         i + 1, m);
        }
        c->name = fields[0];
        if (get_numbers(interp, 4, fields + 1, v, Tcl_GetString(c->name)) != TCL_OK) {
            return TCL_ERROR;
        }
        c->x0 = v[0];
        c->x1 = v[1];
        c->z0 = v[2];
        c->z1 = v[3];
        if (c->x1 - c->x0 < FEATURE || c->z1 - c->z0 < FEATURE) {
            return failf(interp, "GEOMETRY", "conductor %s is degenerate: x %g..%g, z %g..%g",
                         Tcl_GetString(c->name), c->x0, c->x1, c->z0, c->z1);
        }
        if (c->x0 - section->box[0] < FEATURE || section->box[1] - c->x1 < FEATURE ||
            c->z0 - section->box[2] < FEATURE || section->box[3] - c->z1 < FEATURE) {
            return failf(interp, "GEOMETRY", "conductor %s does not lie inside the box",
                         Tcl_GetString(c->name));
        }
        for (j = 0; j < i; j++) {
            Conductor *o = &section->conductors[j];
            if (strcmp(Tcl_GetString(o->name), Tcl_GetString(c->name)) == 0) {
                return failf(interp, "ARGUMENT", "conductor name %s is used twice",
                             Tcl_GetString(c->name));
            }
            if (c->x0 < o->x1 + FEATURE && o->x0 < c->x1 + FEATURE &&
                c->z0 < o->z1 + FEATURE && o->z0 < c->z1 + FEATURE) {
                return failf(interp, "GEOMETRY", "conductors %s and %s overlap or touch",
                             Tcl_GetString(o->name), Tcl_GetString(c->name));
            }
        }
        if (strcmp(Tcl_GetString(c->name), "ground") == 0) {
            return fail(interp, "ARGUMENT", "conductor name ground is reserved for the plane");
        }
    }

    /* Read the dielectrics, which must tile the box from bottom to top */
    if (Tcl_ListObjGetElements(interp, dielectrics, &n, &items) != TCL_OK) {
        Tcl_SetErrorCode(interp, "SHOAL", "FD", "ARGUMENT", NULL);
        return TCL_ERROR;
    }
    if (n < 1) {
        return fail(interp, "DIELECTRIC", "dielectrics: the list is empty");
    }
    section->dielectrics = allocate((size_t)n, sizeof(Dielectric));
    if (!section->dielectrics) {
        return fail(interp, "MEMORY", "out of memory");
    }
    section->ndielectrics = n;
    for (i = 0; i < n; i++) {
        Dielectric *d = &section->dielectrics[i];
        double v[3];
        char what[64];
        snprintf(what, sizeof what, "dielectric %d {z0 z1 er}", i + 1);
        if (get_doubles(interp, items[i], 3, v, what) != TCL_OK) {
            return TCL_ERROR;
        }
        d->z0 = v[0];
        d->z1 = v[1];
        d->er = v[2];
        if (d->z1 - d->z0 < FEATURE || d->er <= 0.0) {
            return failf(interp, "DIELECTRIC", "%s: needs z1 > z0 and er > 0, got %g %g %g",
                         what, d->z0, d->z1, d->er);
        }
        if (i > 0 && fabs(d->z0 - section->dielectrics[i - 1].z1) > MERGE) {
            return failf(interp, "DIELECTRIC", "%s: starts at %g, not at the top of the one below (%g)",
                         what, d->z0, section->dielectrics[i - 1].z1);
        }
    }
    if (section->dielectrics[0].z0 > section->box[2] + MERGE ||
        section->dielectrics[n - 1].z1 < section->box[3] - MERGE) {
        return failf(interp, "DIELECTRIC", "dielectrics span %g..%g, short of the box %g..%g",
                     section->dielectrics[0].z0, section->dielectrics[n - 1].z1,
                     section->box[2], section->box[3]);
    }
    return TCL_OK;
}

static int parse_options(Tcl_Interp *interp, int objc, Tcl_Obj *const objv[], Options *options)
{
    static const char *names[] = {"-refine", "-matrix", "-victim", "-maxiter", "-tolerance",
                                  "-cells", "-ratio", NULL};
    enum { REFINE, MATRIX, VICTIM, MAXITER, TOLERANCE, CELLS, RATIO };
    int i;

    options->refine = 1;
    options->matrix = 0;
    options->maxiter = 20000;
    options->cells = 8;
    options->tolerance = 1e-10;
    options->ratio = 1.2;
    options->victim = NULL;

    for (i = 0; i < objc; i++) {
        int which;
        if (Tcl_GetIndexFromObj(interp, objv[i], names, "option", 0, &which) != TCL_OK) {
            Tcl_SetErrorCode(interp, "SHOAL", "FD", "ARGUMENT", NULL);
            return TCL_ERROR;
        }
        if (which == MATRIX) {
            options->matrix = 1;
            continue;
        }
        if (i + 1 >= objc) {
            return failf(interp, "ARGUMENT", "option %s needs a value", names[which]);
        }
        i++;
        switch (which) {
        case REFINE:
        case MAXITER:
        case CELLS: {
            int value;
            if (Tcl_GetIntFromObj(NULL, objv[i], &value) != TCL_OK || value < 1 ||
                (which == REFINE && value > 8) || (which == CELLS && (value < 2 || value > 1000))) {
                return failf(interp, "ARGUMENT", "%s \"%s\": expected %s", names[which],
                             Tcl_GetString(objv[i]),
                             which == REFINE ? "an integer 1 to 8"
                             : which == CELLS ? "an integer 2 to 1000" : "a positive integer");
            }
            if (which == REFINE) {
                options->refine = value;
            } else if (which == MAXITER) {
                options->maxiter = value;
            } else {
                options->cells = value;
            }
            break;
        }
        case TOLERANCE:
        case RATIO: {
            double value;
            if (Tcl_GetDoubleFromObj(NULL, objv[i], &value) != TCL_OK || !isfinite(value) ||
                (which == TOLERANCE && (value <= 0.0 || value >= 1.0)) ||
                (which == RATIO && (value <= 1.0 || value > 1.3))) {
                return failf(interp, "ARGUMENT", "%s \"%s\": expected %s", names[which],
                             Tcl_GetString(objv[i]),
                             which == TOLERANCE ? "a number between 0 and 1"
                                                : "a number above 1 and at most 1.3");
            }
            if (which == TOLERANCE) {
                options->tolerance = value;
            } else {
                options->ratio = value;
            }
            break;
        }
        case VICTIM:
            options->victim = objv[i];
            break;
        }
    }
    return TCL_OK;
}

/* Grid and operator */

static double cell_epsilon(const Section *section, double z)
{
    int i;
    for (i = 0; i < section->ndielectrics; i++) {
        if (z < section->dielectrics[i].z1) {
            return section->dielectrics[i].er;
        }
    }
    return section->dielectrics[section->ndielectrics - 1].er;
}

static void grid_free(Grid *grid)
{
    free(grid->x.v);
    free(grid->z.v);
    free(grid->owner);
    free(grid->east);
    free(grid->north);
    free(grid->diagonal);
    free(grid->pivot);
    free(grid->epsilon);
}

static int grid_build(Tcl_Interp *interp, const Section *section, const Options *options, Grid *grid)
{
    Lines xkeys = {0}, zkeys = {0}, xsources = {0}, zsources = {0};
    double dmin, g = log(options->ratio);
    int ok = 1, i, k, c, nx, nz;

    /* Collect the key lines */
    ok = lines_add(&xkeys, section->box[0]) && lines_add(&xkeys, section->box[1]) &&
         lines_add(&zkeys, section->box[2]) && lines_add(&zkeys, section->box[3]);
    for (c = 0; ok && c < section->nconductors; c++) {
        const Conductor *cd = &section->conductors[c];
        ok = lines_add(&xkeys, cd->x0) && lines_add(&xkeys, cd->x1) &&
             lines_add(&zkeys, cd->z0) && lines_add(&zkeys, cd->z1) &&
             lines_add(&xsources, cd->x0) && lines_add(&xsources, cd->x1) &&
             lines_add(&zsources, cd->z0) && lines_add(&zsources, cd->z1);
    }

    /* Grade from the conductor edges and from the plane */
    ok = ok && lines_add(&zsources, section->box[2]);

    /* Place a line only where the permittivity changes */
    for (i = 0; ok && i + 1 < section->ndielectrics; i++) {
        double z = section->dielectrics[i].z1;
        if (section->dielectrics[i].er != section->dielectrics[i + 1].er &&
            z > section->box[2] && z < section->box[3]) {
            ok = lines_add(&zkeys, z);
        }
    }
    if (!ok) {
        free(xkeys.v);
        free(zkeys.v);
        free(xsources.v);
        free(zsources.v);
        return fail(interp, "MEMORY", "out of memory");
    }
    lines_merge(&xkeys);
    lines_merge(&zkeys);
    lines_merge(&xsources);
    lines_merge(&zsources);

    /* Size the corner cells from the narrowest interval that touches a source. A thin
     * slice between an interface and the top of the box would otherwise shrink every cell. */
    dmin = fmax(section->box[1] - section->box[0], section->box[3] - section->box[2]);
    dmin = fmin(dmin, narrowest(&xkeys, &xsources));
    dmin = fmin(dmin, narrowest(&zkeys, &zsources));
    grid->h0 = dmin / options->cells;

    /* Fill both axes, the walls and the top ungraded */
    ok = fill_lines(&grid->x, &xkeys, &xsources, grid->h0, g, options->refine) &&
         fill_lines(&grid->z, &zkeys, &zsources, grid->h0, g, options->refine);
    free(xkeys.v);
    free(zkeys.v);
    free(xsources.v);
    free(zsources.v);
    if (!ok) {
        return fail(interp, "MEMORY", "out of memory");
    }
    nx = grid->nx = grid->x.n;
    nz = grid->nz = grid->z.n;
    if ((double)nx * nz > NODES_MAX) {
        return failf(interp, "SIZE", "grid of %d x %d nodes exceeds %d", nx, nz, NODES_MAX);
    }
    grid->nodes = nx * nz;

    /* Allocate with one padding row, so that north and south neighbours need no guard */
    grid->owner = allocate((size_t)grid->nodes + nx, sizeof(int));
    grid->east = allocate((size_t)grid->nodes + nx, sizeof(double));
    grid->north = allocate((size_t)grid->nodes + nx, sizeof(double));
    grid->diagonal = allocate((size_t)grid->nodes + nx, sizeof(double));
    grid->pivot = allocate((size_t)grid->nodes + nx, sizeof(double));
    grid->epsilon = allocate((size_t)(nx - 1) * (nz - 1), sizeof(double));
    if (!grid->owner || !grid->east || !grid->north || !grid->diagonal || !grid->pivot ||
        !grid->epsilon) {
        return fail(interp, "MEMORY", "out of memory");
    }

    /* Mark the plane and the conductors */
    for (i = 0; i < grid->nodes + nx; i++) {
        grid->owner[i] = i < nx || i >= grid->nodes ? GROUND : FREE;
    }
    for (c = 0; c < section->nconductors; c++) {
        Conductor *cd = &section->conductors[c];
        cd->i0 = lines_find(&grid->x, cd->x0);
        cd->i1 = lines_find(&grid->x, cd->x1);
        cd->k0 = lines_find(&grid->z, cd->z0);
        cd->k1 = lines_find(&grid->z, cd->z1);
        if (cd->i0 < 0 || cd->i1 < 0 || cd->k0 < 0 || cd->k1 < 0) {
            return failf(interp, "GEOMETRY", "conductor %s: an edge is not on a grid line",
                         Tcl_GetString(cd->name));
        }
        for (k = cd->k0; k <= cd->k1; k++) {
            for (i = cd->i0; i <= cd->i1; i++) {
                grid->owner[k * nx + i] = c;
            }
        }
    }

    /* Take each cell's permittivity at its middle */
    for (k = 0; k + 1 < nz; k++) {
        double er = cell_epsilon(section, 0.5 * (grid->z.v[k] + grid->z.v[k + 1]));
        for (i = 0; i + 1 < nx; i++) {
            grid->epsilon[k * (nx - 1) + i] = er;
        }
    }

    /* Couple neighbours through the faces of each node's control volume */
    for (k = 0; k < nz; k++) {
        for (i = 0; i < nx; i++) {
            int n = k * nx + i;
            if (i + 1 < nx) {
                double face = 0.0, hx = grid->x.v[i + 1] - grid->x.v[i];
                if (k > 0) {
                    face += grid->epsilon[(k - 1) * (nx - 1) + i] * 0.5 * (grid->z.v[k] - grid->z.v[k - 1]);
                }
                if (k + 1 < nz) {
                    face += grid->epsilon[k * (nx - 1) + i] * 0.5 * (grid->z.v[k + 1] - grid->z.v[k]);
                }
                grid->east[n] = face / hx;
            }
            if (k + 1 < nz) {
                double face = 0.0, hz = grid->z.v[k + 1] - grid->z.v[k];
                if (i > 0) {
                    face += grid->epsilon[k * (nx - 1) + i - 1] * 0.5 * (grid->x.v[i] - grid->x.v[i - 1]);
                }
                if (i + 1 < nx) {
                    face += grid->epsilon[k * (nx - 1) + i] * 0.5 * (grid->x.v[i + 1] - grid->x.v[i]);
                }
                grid->north[n] = face / hz;
            }
        }
    }

    /* Sum the diagonal and factor the incomplete Cholesky pivots in node order */
    grid->unknowns = 0;
    for (i = nx; i < grid->nodes; i++) {
        double d = grid->east[i] + grid->north[i] + grid->east[i - 1] + grid->north[i - nx];
        double p = d;
        grid->diagonal[i] = d;
        if (grid->owner[i] != FREE) {
            grid->pivot[i] = 1.0;
            continue;
        }
        grid->unknowns++;
        if (i % nx > 0 && grid->owner[i - 1] == FREE) {
            p -= grid->east[i - 1] * grid->east[i - 1] / grid->pivot[i - 1];
        }
        if (grid->owner[i - nx] == FREE) {
            p -= grid->north[i - nx] * grid->north[i - nx] / grid->pivot[i - nx];
        }
        if (!(p > 0.0)) {
            return fail(interp, "NUMERIC", "incomplete Cholesky pivot is not positive");
        }
        grid->pivot[i] = p;
    }
    return TCL_OK;
}

/* Preconditioned conjugate gradient */

static void apply(const Grid *grid, const double *p, double *q)
{
    int i, nx = grid->nx;
    for (i = nx; i < grid->nodes; i++) {
        if (grid->owner[i] != FREE) {
            q[i] = 0.0;
            continue;
        }
        q[i] = grid->diagonal[i] * p[i] - grid->east[i] * p[i + 1] - grid->east[i - 1] * p[i - 1] -
               grid->north[i] * p[i + nx] - grid->north[i - nx] * p[i - nx];
    }
}

static void precondition(const Grid *grid, const double *r, double *z)
{
    int i, nx = grid->nx;

    /* Solve the lower factor forward */
    for (i = nx; i < grid->nodes; i++) {
        if (grid->owner[i] != FREE) {
            z[i] = 0.0;
            continue;
        }
        z[i] = (r[i] + grid->east[i - 1] * z[i - 1] + grid->north[i - nx] * z[i - nx]) / grid->pivot[i];
    }

    /* Solve the upper factor backward */
    for (i = grid->nodes - 1; i >= nx; i--) {
        if (grid->owner[i] != FREE) {
            continue;
        }
        z[i] += (grid->east[i] * z[i + 1] + grid->north[i] * z[i + nx]) / grid->pivot[i];
    }
}

static double dot(const Grid *grid, const double *a, const double *b)
{
    double sum = 0.0;
    int i;
    for (i = grid->nx; i < grid->nodes; i++) {
        sum += a[i] * b[i];
    }
    return sum;
}

/* Solve with conductor excited at 1 V and the rest at 0 V; phi holds the potential on return */
static int solve_one(Tcl_Interp *interp, const Grid *grid, const Section *section, int excited,
                     const Options *options, double *phi, double **work, int *iterations)
{
    double *x = work[0], *r = work[1], *z = work[2], *p = work[3], *q = work[4];
    double norm_b, rz, residual = 0.0;
    int i, it, nx = grid->nx, total = grid->nodes + nx;

    for (i = 0; i < total; i++) {
        int o = grid->owner[i];
        phi[i] = o == excited ? 1.0 : 0.0;
        x[i] = r[i] = z[i] = p[i] = q[i] = 0.0;
    }

    /* Gather the fixed potentials into the right-hand side */
    for (i = nx; i < grid->nodes; i++) {
        if (grid->owner[i] != FREE) {
            continue;
        }
        r[i] = grid->east[i] * phi[i + 1] + grid->east[i - 1] * phi[i - 1] +
               grid->north[i] * phi[i + nx] + grid->north[i - nx] * phi[i - nx];
    }
    norm_b = sqrt(dot(grid, r, r));
    *iterations = 0;
    if (norm_b == 0.0) {
        return failf(interp, "GEOMETRY", "conductor %s has no free node beside it",
                     Tcl_GetString(section->conductors[excited].name));
    }

    precondition(grid, r, z);
    memcpy(p, z, (size_t)total * sizeof(double));
    rz = dot(grid, r, z);
    for (it = 1; it <= options->maxiter; it++) {
        double alpha, rz_next;
        apply(grid, p, q);
        alpha = rz / dot(grid, p, q);
        for (i = nx; i < grid->nodes; i++) {
            x[i] += alpha * p[i];
            r[i] -= alpha * q[i];
        }
        residual = sqrt(dot(grid, r, r)) / norm_b;
        if (!isfinite(residual)) {
            break;
        }
        if (residual <= options->tolerance) {
            *iterations = it;
            for (i = nx; i < grid->nodes; i++) {
                if (grid->owner[i] == FREE) {
                    phi[i] = x[i];
                }
            }
            return TCL_OK;
        }
        precondition(grid, r, z);
        rz_next = dot(grid, r, z);
        for (i = nx; i < grid->nodes; i++) {
            p[i] = z[i] + rz_next / rz * p[i];
        }
        rz = rz_next;
    }
    return failf(interp, "NOT_CONVERGED",
                 "conductor %s at 1 V: relative residual %.3g after %d iterations, above the tolerance %g",
                 Tcl_GetString(section->conductors[excited].name), residual,
                 it > options->maxiter ? options->maxiter : it, options->tolerance);
}

/* Sum the flux out of each conductor and the plane over the edges that leave it */
static void charges(const Grid *grid, const Section *section, const double *phi, double *charge)
{
    int i, nx = grid->nx, nc = section->nconductors;
    for (i = 0; i <= nc; i++) {
        charge[i] = 0.0;
    }
    for (i = 0; i < grid->nodes; i++) {
        int a = grid->owner[i], e;
        for (e = 0; e < 2; e++) {
            int j = e == 0 ? i + 1 : i + nx;
            double coupling = e == 0 ? grid->east[i] : grid->north[i];
            int b, ia, ib;
            double flux;
            if (coupling == 0.0 || j >= grid->nodes) {
                continue;
            }
            b = grid->owner[j];
            if (a == b) {
                continue;
            }
            flux = coupling * (phi[i] - phi[j]) * EPSILON0;
            ia = a == GROUND ? nc : a;
            ib = b == GROUND ? nc : b;
            if (a != FREE) {
                charge[ia] += flux;
            }
            if (b != FREE) {
                charge[ib] -= flux;
            }
        }
    }
}

/* Command */

static int solve_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    Section section;
    Options options;
    Grid grid;
    double *work[5] = {0}, *phi = NULL, *charge = NULL;
    Tcl_Obj *result, *iterations, *charge_dict;
    int status = TCL_ERROR, i, c, victim = -1;
    (void)data;
    memset(&section, 0, sizeof section);
    memset(&grid, 0, sizeof grid);

    if (objc < 2) {
        Tcl_WrongNumArgs(interp, 1, objv,
                         "SECTION ?-refine N? ?-matrix? ?-victim NAME? ?-maxiter N? ?-tolerance X? "
                         "?-cells N? ?-ratio R?");
        Tcl_SetErrorCode(interp, "SHOAL", "FD", "ARGUMENT", NULL);
        return TCL_ERROR;
    }
    if (parse_options(interp, objc - 2, objv + 2, &options) != TCL_OK ||
        parse_section(interp, objv[1], &section) != TCL_OK) {
        goto done;
    }
    for (c = 0; c < section.nconductors; c++) {
        const char *wanted = options.victim ? Tcl_GetString(options.victim) : "victim";
        if (strcmp(Tcl_GetString(section.conductors[c].name), wanted) == 0) {
            victim = c;
        }
    }
    if (!options.matrix && victim < 0) {
        failf(interp, "ARGUMENT", "-victim %s: no conductor of that name",
              options.victim ? Tcl_GetString(options.victim) : "victim");
        goto done;
    }

    if (grid_build(interp, &section, &options, &grid) != TCL_OK) {
        goto done;
    }
    for (i = 0; i < 5; i++) {
        work[i] = allocate((size_t)grid.nodes + grid.nx, sizeof(double));
    }
    phi = allocate((size_t)grid.nodes + grid.nx, sizeof(double));
    charge = allocate((size_t)section.nconductors + 1, sizeof(double));
    if (!work[0] || !work[1] || !work[2] || !work[3] || !work[4] || !phi || !charge) {
        fail(interp, "MEMORY", "out of memory");
        goto done;
    }

    /* Excite the victim, or each conductor in turn for the matrix */
    iterations = Tcl_NewDictObj();
    charge_dict = Tcl_NewDictObj();
    result = Tcl_NewDictObj();
    Tcl_IncrRefCount(iterations);
    Tcl_IncrRefCount(charge_dict);
    Tcl_IncrRefCount(result);
    for (c = 0; c < section.nconductors; c++) {
        Tcl_Obj *row;
        int count, j;
        if (!options.matrix && c != victim) {
            continue;
        }
        if (solve_one(interp, &grid, &section, c, &options, phi, work, &count) != TCL_OK) {
            Tcl_DecrRefCount(iterations);
            Tcl_DecrRefCount(charge_dict);
            Tcl_DecrRefCount(result);
            goto done;
        }
        charges(&grid, &section, phi, charge);
        row = Tcl_NewDictObj();
        for (j = 0; j < section.nconductors; j++) {
            Tcl_DictObjPut(NULL, row, section.conductors[j].name, Tcl_NewDoubleObj(charge[j]));
        }
        Tcl_DictObjPut(NULL, row, Tcl_NewStringObj("ground", -1), Tcl_NewDoubleObj(charge[section.nconductors]));
        Tcl_DictObjPut(NULL, charge_dict, section.conductors[c].name, row);
        Tcl_DictObjPut(NULL, iterations, section.conductors[c].name, Tcl_NewIntObj(count));
    }
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("charge", -1), charge_dict);
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("iterations", -1), iterations);
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("unknowns", -1), Tcl_NewIntObj(grid.unknowns));
    {
        Tcl_Obj *cells = Tcl_NewListObj(0, NULL);
        Tcl_ListObjAppendElement(NULL, cells, Tcl_NewIntObj(grid.nx - 1));
        Tcl_ListObjAppendElement(NULL, cells, Tcl_NewIntObj(grid.nz - 1));
        Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("cells", -1), cells);
    }
    Tcl_DictObjPut(NULL, result, Tcl_NewStringObj("corner_cell", -1), Tcl_NewDoubleObj(grid.h0));
    Tcl_SetObjResult(interp, result);
    Tcl_DecrRefCount(iterations);
    Tcl_DecrRefCount(charge_dict);
    Tcl_DecrRefCount(result);
    status = TCL_OK;

done:
    for (i = 0; i < 5; i++) {
        free(work[i]);
    }
    free(phi);
    free(charge);
    grid_free(&grid);
    free(section.conductors);
    free(section.dielectrics);
    return status;
}

static int source_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    (void)data;
    if (objc != 1) {
        Tcl_WrongNumArgs(interp, 1, objv, "");
        return TCL_ERROR;
    }
    Tcl_SetObjResult(interp, Tcl_NewStringObj(SHOAL_FD_SOURCE, -1));
    return TCL_OK;
}

int Shoalfd_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == NULL) {
        return TCL_ERROR;
    }
    Tcl_CreateObjCommand(interp, "::shoal::fd::solve", solve_command, NULL, NULL);
    Tcl_CreateObjCommand(interp, "::shoal::fd::source", source_command, NULL, NULL);
    return TCL_OK;
}
