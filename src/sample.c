/* Monte Carlo generator */

#include <tcl.h>
#include <math.h>
#include <stdint.h>
#include <stdlib.h>

#ifndef SHOAL_SAMPLE_SOURCE
#define SHOAL_SAMPLE_SOURCE "unknown"
#endif

#define SEED_TEXT "18446744073709551615"
#define COUNT_MAX 100000000u
#define COUNT_TEXT "100000000"

/* Cap N at 2^53: every N up to it is exact as a double, and floor(u * N) of a uniform u
   below 1 then stays below N */
#define SPAN_MAX 9007199254740992u
#define SPAN_TEXT "9007199254740992"

typedef struct {
    uint64_t state[4];
} Generator;

static int fail(Tcl_Interp *interp, const char *code, Tcl_Obj *message)
{
    Tcl_SetObjResult(interp, message);
    Tcl_SetErrorCode(interp, "SHOAL", "SAMPLE", code, NULL);
    return TCL_ERROR;
}

/* Generator */

static uint64_t splitmix64(uint64_t *x)
{
    uint64_t z;

    *x += 0x9e3779b97f4a7c15u;
    z = *x;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9u;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebu;
    return z ^ (z >> 31);
}

static void generator_seed(Generator *generator, uint64_t seed)
{
    int i;

    for (i = 0; i < 4; i++) {
        generator->state[i] = splitmix64(&seed);
    }
}

static uint64_t rotate_left(uint64_t x, int k)
{
    return (x << k) | (x >> (64 - k));
}

static uint64_t generator_next(Generator *generator)
{
    uint64_t *s = generator->state;
    uint64_t result = rotate_left(s[1] * 5, 7) * 9;
    uint64_t t = s[1] << 17;

    s[2] ^= s[0];
    s[3] ^= s[1];
    s[1] ^= s[2];
    s[0] ^= s[3];
    s[2] ^= t;
    s[3] = rotate_left(s[3], 45);
    return result;
}

static double generator_uniform(Generator *generator)
{
    return (double)(generator_next(generator) >> 11) * 0x1.0p-53;
}

/* Arguments */

/* Read decimal digits only, since Tcl 8.6 takes 2^64 - 1 for the wide integer -1 and a
   leading 0 for octal. */
static int parse_whole(Tcl_Obj *object, uint64_t *value)
{
    const char *p = Tcl_GetString(object);
    uint64_t sum = 0;

    if (*p == '\0') {
        return 0;
    }
    for (; *p != '\0'; p++) {
        unsigned digit = (unsigned)(unsigned char)*p - '0';
        if (digit > 9 || sum > (UINT64_MAX - digit) / 10) {
            return 0;
        }
        sum = sum * 10 + digit;
    }
    *value = sum;
    return 1;
}

static int get_seed(Tcl_Interp *interp, const char *command, Tcl_Obj *object, uint64_t *seed)
{
    if (!parse_whole(object, seed)) {
        return fail(interp, "ARGUMENT",
                    Tcl_ObjPrintf("%s: seed \"%s\" is not a whole number from 0 to " SEED_TEXT,
                                  command, Tcl_GetString(object)));
    }
    return TCL_OK;
}

static int get_count(Tcl_Interp *interp, const char *command, Tcl_Obj *object, int *count)
{
    uint64_t value;

    if (!parse_whole(object, &value) || value < 1 || value > COUNT_MAX) {
        return fail(interp, "ARGUMENT",
                    Tcl_ObjPrintf("%s: count \"%s\" is not a whole number from 1 to " COUNT_TEXT,
                                  command, Tcl_GetString(object)));
    }
    *count = (int)value;
    return TCL_OK;
}

static int get_span(Tcl_Interp *interp, const char *command, Tcl_Obj *object, uint64_t *span)
{
    if (!parse_whole(object, span) || *span < 1 || *span > SPAN_MAX) {
        return fail(interp, "ARGUMENT",
                    Tcl_ObjPrintf("%s: N \"%s\" is not a whole number from 1 to " SPAN_TEXT,
                                  command, Tcl_GetString(object)));
    }
    return TCL_OK;
}

static int read_arguments(Tcl_Interp *interp, const char *command, int objc, Tcl_Obj *const objv[],
                          int expected, const char *synopsis, Generator *generator, int *count)
{
    uint64_t seed;

    if (objc != expected) {
        Tcl_WrongNumArgs(interp, 1, objv, synopsis);
        return TCL_ERROR;
    }
    if (get_seed(interp, command, objv[1], &seed) != TCL_OK ||
        get_count(interp, command, objv[2], count) != TCL_OK) {
        return TCL_ERROR;
    }
    generator_seed(generator, seed);
    return TCL_OK;
}

/* Results */

static Tcl_Obj **allocate_items(Tcl_Interp *interp, const char *command, int count)
{
    Tcl_Obj **items = malloc((size_t)count * sizeof *items);

    if (items == NULL) {
        fail(interp, "MEMORY", Tcl_ObjPrintf("%s: no memory for %d draws", command, count));
    }
    return items;
}

/* Hand the objects to the list, which takes a reference to each */
static int set_list(Tcl_Interp *interp, Tcl_Obj **items, int count)
{
    Tcl_SetObjResult(interp, Tcl_NewListObj(count, items));
    free(items);
    return TCL_OK;
}

/* Commands */

typedef enum { RAW, UNIFORM, NORMAL, INDICES } Kind;

static const char *const command_names[] = {
    "shoal::sample::raw", "shoal::sample::uniform", "shoal::sample::normal", "shoal::sample::indices"
};

/* One command a kind of draw, told apart by the command's client data */
static int draw_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    static const char hex[] = "0123456789abcdef";
    Kind kind = (Kind)(intptr_t)data;
    const char *command = command_names[kind];
    Generator generator;
    Tcl_Obj **items;
    uint64_t span = 1;
    int count, i;

    if (read_arguments(interp, command, objc, objv, kind == INDICES ? 4 : 3,
                       kind == INDICES ? "SEED COUNT N" : "SEED COUNT", &generator, &count) != TCL_OK ||
        (kind == INDICES && get_span(interp, command, objv[3], &span) != TCL_OK)) {
        return TCL_ERROR;
    }
    items = allocate_items(interp, command, count);
    if (items == NULL) {
        return TCL_ERROR;
    }

    i = 0;
    while (i < count) {
        if (kind == RAW) {
            uint64_t x = generator_next(&generator);
            char text[16];
            int k;

            /* Spell the word in hex, high nibble first */
            for (k = 15; k >= 0; k--) {
                text[k] = hex[x & 15];
                x >>= 4;
            }
            items[i++] = Tcl_NewStringObj(text, 16);
        } else if (kind == UNIFORM) {
            items[i++] = Tcl_NewDoubleObj(generator_uniform(&generator));
        } else if (kind == INDICES) {
            double u = generator_uniform(&generator);
            items[i++] = Tcl_NewWideIntObj((Tcl_WideInt)floor(u * (double)span));
        } else {
            /* Draw a polar pair, u's value first */
            double u = 2.0 * generator_uniform(&generator) - 1.0;
            double v = 2.0 * generator_uniform(&generator) - 1.0;
            double s = u * u + v * v;
            double f;

            if (s >= 1.0 || s == 0.0) {
                continue;
            }
            f = sqrt(-2.0 * log(s) / s);
            items[i++] = Tcl_NewDoubleObj(u * f);
            if (i < count) {
                items[i++] = Tcl_NewDoubleObj(v * f);
            }
        }
    }
    return set_list(interp, items, count);
}

static int source_command(ClientData data, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[])
{
    (void)data;
    if (objc != 1) {
        Tcl_WrongNumArgs(interp, 1, objv, "");
        return TCL_ERROR;
    }
    Tcl_SetObjResult(interp, Tcl_NewStringObj(SHOAL_SAMPLE_SOURCE, -1));
    return TCL_OK;
}

int Shoalsample_Init(Tcl_Interp *interp)
{
    if (Tcl_InitStubs(interp, "8.6", 0) == NULL) {
        return TCL_ERROR;
    }
    Tcl_CreateObjCommand(interp, "::shoal::sample::raw", draw_command, (ClientData)(intptr_t)RAW, NULL);
    Tcl_CreateObjCommand(interp, "::shoal::sample::uniform", draw_command, (ClientData)(intptr_t)UNIFORM, NULL);
    Tcl_CreateObjCommand(interp, "::shoal::sample::normal", draw_command, (ClientData)(intptr_t)NORMAL, NULL);
    Tcl_CreateObjCommand(interp, "::shoal::sample::indices", draw_command, (ClientData)(intptr_t)INDICES, NULL);
    Tcl_CreateObjCommand(interp, "::shoal::sample::source", source_command, NULL, NULL);
    return TCL_OK;
}
